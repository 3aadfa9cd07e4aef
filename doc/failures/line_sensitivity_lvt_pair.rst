=======================================
Line sensitivity of the lvt pair
=======================================

With plain devices in the core pairs and the output bank, the line bench read 19.6 %/V at typical against the limit of 10 %/V. The resistor voltages of both cores rose by about 3 % for the 0.3 V step.

Single-device runs showed the cause. A weak-inversion nfet_01v8_lvt moves about 16 %/V with its drain voltage at L = 8 um and at L = 16 um alike, and an nfet_01v8 of L = 10 or 20 um moves about 11 %/V. M2's drain sits one pfet V_SG below vdd, so the supply step reached the pair directly, and the output copies saw the whole step on their drains.

Every M1, M2 unit, nfet copy and output bank device was given a cascode half on the same gate with about 30 times its W/L, which holds the lower device about 65 mV into saturation. Such a pair moved about 2.3 %/V by itself. The line bench then read 4.8 %/V at typical and 6.7 %/V at slow_cold.
