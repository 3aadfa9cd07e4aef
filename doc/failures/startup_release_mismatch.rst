===============================================
Core B's start-up under mismatch at 1.2 V, 70 C
===============================================

Core B's comparator releases the kick on a current ratio: its 5 to 1 pfet mirror of 1 by 1 um fingers against the pair of half-M1 devices, all in weak inversion. At 1.2 V and 70 C the nominal part's margin before ``st`` rises far enough to move the output is small, and the mismatch of the 1 by 1 um mirror alone is of the same order. In a few percent of parts the comparator therefore stays partly on at the operating point, and core B's hold sinks part of the current at ``diff``. What that does to the part is stated in the datasheet, section 6.

This was seen in runs of the extracted macro with the kit's mismatch models at fast_hot and fs_hot, made outside the project's records; no bench or record of the project reproduces it, and the cause above is that run's analysis, not a project figure.

The untrimmed macro's mismatch runs (the mismatch rows in CI at slow_cold, and ``make mismatch-long`` at slow_cold and typical) are made away from 1.2 V and 70 C, at slow_cold where the margin is widest, and the release-margin rows judge the nominal part only, so none of them shows it. ``make trim-long`` runs mismatch samples at the hot corners; whether its failing samples (trim_mismatch on the pending list) are of this kind was not checked.

Fix: none in the circuit yet; tempco_mismatch on the pending list carries it. A fix needs a wider release margin for core B at 1.2 V and 70 C without losing the dip settling at 0 C for which the ratio of 5 was chosen (design failure note on the start-up decided by the core's own currents).
