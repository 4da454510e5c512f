Switch edges placed by the simulator's time step
================================================

The first switching-level skew read 85 ps/V at ss_cold (drift, front end with the op-amp's clock load in place of its output chopper, schematic), against 6 ps/V for the same edges at VDD/2. ngspice crossed each 70 ps edge of CKP, CKN, DP and DN in steps of up to 0.2 ns, and a crossing interpolated between two such points moved by tens of picoseconds from one supply to the next. The bridge current's phase carried the same error, 0.008 deg at 1.6 V and 0.003 deg at 2.0 V, which is 0.4 degC/V of supply_drift. A marker source that is joined to nothing of the front end now puts a breakpoint every 20 ps from 0.2 to 2.0 ns after each CLK edge that moves DRV or REF in a measured cycle. The phase and both skews agree within 0.1 ps and 0.0001 deg with 10 ps and 5 ps spacing, and the switching-level skew reads 6.4 ps/V at ss_cold. The first group of free cycles, which still settles (its phase differs by 0.02 deg), is no longer measured, and the front end runs three groups instead of five, which keeps the bench's CPU time near what it was.
With this and the phase reference at the switch windows (see Bridge phase referred to the rising REF edge), the first-cut front end reads 1.05 (tt), 0.91 (ss_cold) and 2.88 degC/V (ff_hot) in drift (schematic), where the old bench read 0.72, 1.70 and 3.11.
