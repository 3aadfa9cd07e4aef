* ----------------------------------------------------------------------------
* squeezebias_typical.spice    Model fitted at typical, written by benches/model.py
* ----------------------------------------------------------------------------
* Copied from the run folder of signoff sim signoff/squeezebias.toml model
* --corner typical, cores and output bank extracted.
* Settled currents of the cores alone, card coefficients restored
*   core    temp_C   vdd_V   current_nA
*   high         0    1.00     14.85920
*   high        27    0.90     15.81562
*   high        27    1.00     15.87846
*   high        27    1.20     15.97645
*   high        70    1.00     17.49435
*   xhigh        0    1.00      5.61904
*   xhigh       27    0.90      6.49496
*   xhigh       27    1.00      6.53528
*   xhigh       27    1.20      6.59716
*   xhigh       70    1.00      8.25812
.model squeezebias_fit squeezebias
+ ia0       = 1.587846e-08
+ a_a       = 2.373297e-03
+ b_a       = -1.544094e-07
+ g_a       = 3.259997e-02
+ ib0       = 6.535283e-09
+ a_b       = 5.554446e-03
+ b_b       = 1.340190e-05
+ g_b       = 5.021276e-02
+ tau_1     = 2.270511e-05
+ tau_2     = 8.971079e-06
+ idd_on    = 6.843214e-08
+ idd_off   = 1.883709e-10
+ v0        = 1
+ tref      = 27
