Control logic counting two edges per clock
==========================================

With the adc_bridge thresholds at 0.6 and 1.2 V, the bridge passed CLK to Icarus through an unknown state on every edge.
A 0-to-x and an x-to-1 change are both rising edges in Verilog, so the divider counted each CLK rise twice and the drive cycle came out at 1 us.
Both thresholds are now set to VDD/2, so the logic sees exactly one change per edge.
