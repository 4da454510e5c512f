Front-end phase over mismatch at every corner
=========  =================  ===================  =====================
Corner     Phase sigma (deg)  Sensitivity (deg/K)  Sigma in C of reading
=========  =================  ===================  =====================
tt         0.0427             -0.0348              1.23
ss_cold    0.0425             -0.0352              1.21
ff_hot     0.0473             -0.0392              1.21
=========  =================  ===================  =====================

The 3 sigma spread is therefore about 3.7 C at every corner, before any trim. The make target took 19.3 CPU-minutes for its sixteen runs. The absolute reading (phase over sensitivity) carries the front end's fixed phase and means nothing by itself; the row prints it as mean plus and minus 3 sigma.
