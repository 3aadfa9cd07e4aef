=====================================
Start-up by injection is slow
=====================================

The first start-up injected current from vdd into the lvt gate node ``ng``. At typical it held the resistor voltage of core A near 175 mV for more than 100 us before the core settled, so the outputs reached their final value only after about 150 us.

The injected current raises ``ng``, but the current that M2 can draw from the pfet gate node ``pg`` is limited by the resistor to about 55 nA, and that node carried about 30 pF of pfet gate. The pfet gate therefore fell at under 2 mV/us.

Each start-up now pulls ``pg`` to vss through an nfet, gated by ``en_on`` and released when a sense nfet on ``ng`` sees the core's M1 current. The cascode halves of the pfet mirrors were made 0.5 um long to cut the gate load. The typical operating bench then settled within 2 % about 65 us after the enable edge.
