Logic bench checking before its first drive cycle
=================================================

The first build of ctrl_tb started its pin checks at the first k = 0 that it saw, which came
while rst_n was still low and the count was held at 0. Its own record of the drive cycle (setting,
bit and chop state) was still unknown, so every pin failed for the rest of that cycle.
The bench now counts drive cycles only while rst_n is high and starts checking after the first
cycle that it has recorded. With the same logic it then reported no failure.
