Reference setting applied one count late
========================================

A new reference setting was loaded on the same clock edge that computed DRV for k = 0 of the next drive cycle, so that one period still followed the old setting.
The timing testbench, which checks the pins of every setting against the timing table, found DRV wrong at k = 0 after each change.
The setting now loads one count earlier, on the edge before, and every setting passes.
