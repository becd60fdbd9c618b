* BREAKPOINT GRID
* A timepoint every nanosecond over each clock edge and the phase edges after it, repeated
* every clock. Without it the PSP devices' Newton iterate goes to NaN on a sharp phase edge
* and the run stops with "timestep too small". The corners are 0.25 ns apart over the clock's
* own ramp, where the reset synchroniser's latches flip. It carries no current into the circuit.
vgrid grid 0 pwl(
+ 0n 0 0.25n 0 0.5n 0 0.75n 0 1n 0 1.25n 0 1.5n 0 1.75n 0 2n 0 3n 0 4n 0 5n 0
+ 6n 0 7n 0 8n 0 9n 0 10n 0 11n 0 12n 0 13n 0 14n 0 15n 0 16n 0 17n 0
+ 18n 0 19n 0 20n 0 21n 0 22n 0 23n 0 24n 0 25n 0 26n 0 27n 0 28n 0 29n 0
+ 30n 0 500n 0 500.25n 0 500.5n 0 500.75n 0 501n 0 501.25n 0 501.5n 0 501.75n 0 502n 0 503n 0 504n 0
+ 505n 0 506n 0 507n 0 508n 0 509n 0 510n 0 511n 0 512n 0 513n 0 514n 0 515n 0 516n 0
+ 517n 0 518n 0 519n 0 520n 0 521n 0 522n 0 523n 0 524n 0 525n 0 526n 0 527n 0 528n 0
+ 529n 0 530n 0 1u 0
+ ) r=0
rgrid grid 0 1meg
