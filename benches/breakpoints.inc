* BREAKPOINTS
* A timepoint at every nanosecond over the first 12 ns of each clock edge, where the late
* phases fall and the comparator latch regenerates, and every 0.25 ns over the clock's ramp.
* ngspice restarts its integration at first order at each one. With the step limit alone two
* mismatch seeds of the self-test stopped there, 4 ns after a rising edge, and a limit of
* 0.5 ns in their place stopped the fast gain record on the edge itself.
* The grid runs 0.1 ns behind the clock. Where the two shared a corner, ngspice could place
* both at one period less 3e-21 s and drop the next breakpoint of each, then try a step of a
* tenth of the last one (2 to 10 ns) over the whole clock ramp, where the Newton iterate diverged.
vbreak break 0 pwl(
+ 0n 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 3n 0 4n 0 5n 0 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0
+ 500n 0 500.25n 0 500.5n 0 500.75n 0 501n 0 501.25n 0 501.5n 0 501.75n 0 502n 0 503n 0 504n 0 505n 0 506n 0 507n 0 508n 0 509n 0 510n 0 511n 0 512n 0
+ 1u 0) r=0 td=0.1n
rbreak break 0 1meg
