Phase measurement blind to sub-sample edge delays
=================================================

The first fundamental_phase resampled each period at 512 points before the Fourier sum.
A square wave whose edges fell between two resampling points read the same phase for any delay below about 4 ns, so a 1 ns drive delay (0.18 deg) read as 0.002 deg.
The supply drift, which is a few hundred picoseconds per volt, was computed from that and came out wrong.
The Fourier integral is now taken exactly over the simulator's piecewise-linear waveform, and a test places a 1.3 ns delay between the samples of a 1 ns grid.
