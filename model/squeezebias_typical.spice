* ----------------------------------------------------------------------------
* squeezebias_typical.spice    Model fitted at typical, written by benches/model.py
* ----------------------------------------------------------------------------
* Copied from the run folder of signoff sim signoff/squeezebias.toml model
* --corner typical, cores and output bank extracted.
* Settled currents of the cores alone, card coefficients restored
*   core    temp_C   vdd_V   current_nA
*   high         0    1.00     15.70815
*   high        27    0.90     16.70277
*   high        27    1.00     16.78513
*   high        27    1.20     16.92824
*   high        70    1.00     18.49685
*   xhigh        0    1.00      5.98541
*   xhigh       27    0.90      6.91068
*   xhigh       27    1.00      6.95769
*   xhigh       27    1.20      7.04182
*   xhigh       70    1.00      8.78623
.model squeezebias_fit squeezebias
+ ia0       = 1.678513e-08
+ a_a       = 2.374548e-03
+ b_a       = -6.864445e-08
+ g_a       = 4.391790e-02
+ ib0       = 6.957695e-09
+ a_b       = 5.536745e-03
+ b_b       = 1.337313e-05
+ g_b       = 6.187800e-02
+ tau_1     = 2.096594e-05
+ tau_2     = 8.942048e-06
+ idd_on    = 6.431724e-08
+ idd_off   = 1.793436e-10
+ v0        = 1
+ tref      = 27
