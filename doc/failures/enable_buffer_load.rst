====================================
Enable buffer under the new start-up
====================================

The third start-up gates its kick and lift limits, an nfet_01v8 of 0.5 / 10 um and one of 0.5 / 20 um in each core, with ``en_on``, which nearly doubled the gate area on that node. With the buffer's second pull-up at 4 / 1 um the enable_delay row read 6.66 us at slow_cold against 5 us (``.ci/run`` of commit af58a0b).

A pull-up of two 4 / 1 um pfets brought the delay to 3.44 us, but the supply current at the enable edge rose from 19.9 to 23.2 uA at fast_hot, 0 C and 1.2 V against the 20 uA of wakeup_idd_peak (``signoff sim`` of the wakeup bench). The peak lasts a few nanoseconds and is the crowbar current of both inverters while ``en`` crosses mid-supply. Moving the limits' gates onto vdd behind small switches on ``en_on`` lightened the node but sped the edge, and the peak rose to 24.1 uA (a run outside the repository on the extracted netlist with the devices edited).

Both nfets of the buffer were lengthened to 2 um, which halves the crowbar current and leaves the pull-down of ``en_off`` fast enough. The delay reads 3.48 us and the peak 14.8 uA at most over the twenty wake-up points (``.ci/run`` of commit 8302165). The clamps still draw up to 21.9 uA for tens of nanoseconds when ``en`` falls (pulse bench, idd_entry at fs_hot), which no row judges.
