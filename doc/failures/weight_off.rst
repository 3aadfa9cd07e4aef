====================================
Weight set from the plan's TCs
====================================

The first resistors gave I_A / I_B = 2.15, the plan's weight, and the tempco bench read 604 ppm/C at typical with the output falling from 9.82 nA at 10 C to 9.41 nA at 70 C.

The simulated core currents rise by about 2.2e-3 /K and 5.4e-3 /K with the card coefficients, not the plan's 2.8e-3 and 5.8e-3, because the resistor voltages of these pairs rise more slowly than absolute temperature. The first-order cancellation then needs a weight of about 2.44.

Core A's resistor was lengthened from 8 x 400 um to 8 x 437 um and core B's from 8 x 117 um to 8 x 145 um, which gave 175 ppm/C at typical and 266 ppm/C at slow_cold.
