=====================================
Line figure halved by its own window
=====================================

The first line measurement read 3.2 %/V at slow_cold where the waveform showed 6.7 %/V. Its window for the current before the step ended where the supply had already risen by 0.1 V, so it took in part of the kick that the 10 us supply edge gives the outputs.

The window now ends where the supply has risen by 1 mV. The case ``line_slow_edge`` in ``tests/cases`` has a slow edge with a kick and checks the figure.
