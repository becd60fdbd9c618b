Self-test on further mismatch samples
=====================================

The self-test record of the sign-off runs at typical on ten mismatch samples with fixed seeds. The
same record was run on ten samples drawn apart from those (`make selftest-seeds`, which calls
`signoff sim signoff/ermot.toml selftest --corner typical --samples 10 --seed 2`), to see whether the
decks and the circuit hold on cases nothing was tuned on. It is not part of CI.

Run: a clean clone of 62125a1 on 2026-12-25, on an 8-core machine, schematic core (the
configuration of the sign-off), tt, 1.20 V, 27 C. `make selftest-seeds` took 2855 s of wall time and
15754 CPU-s, children included; eight records ran at once, then the last three. CPU time is that of
each record's ngspice process.

========================  ======  ========  ==============  ===============  ==========  ======
record                    `pass`  DONE, us  period, clocks  frequency error  timepoints  CPU-s
========================  ======  ========  ==============  ===============  ==========  ======
typical, no mismatch      1       309.503   54              -1.8423%         154861      1485.9
sample 20001              1       309.503   54              -1.8423%         154877      1499.0
sample 20002              1       309.503   54              -1.8423%         156056      1483.0
sample 20003              1       309.503   54              -1.8423%         156726      1505.8
sample 20004              1       309.503   54              -1.8423%         155217      1485.4
sample 20005              1       309.503   54              -1.8423%         155930      1499.4
sample 20006              1       309.503   54              -1.8423%         160002      1530.1
sample 20007              1       309.503   54              -1.8423%         156382      1528.2
sample 20008              1       309.503   54              -1.8423%         154729      1235.0
sample 20009              1       309.503   54              -1.8423%         154445      1219.6
sample 20010              1       309.503   54              -1.8423%         156022      1243.0
========================  ======  ========  ==============  ===============  ==========  ======

Every record ran to its end at 320 us; none stopped with "timestep too small", and there is no
listed miss. Each counted four periods of 54 clocks, inside the band of 3%, and reported pass with
DONE at 309.5 us. The period is counted in whole clocks, so a change of the loop frequency of less than about one
clock in 54 (1.9%) does not show in the count.
The timepoints differ from sample to sample, so each record did simulate another circuit, but the
bench does not print the trim code, and this run does not show how far each sample's offsets
moved the trim. The last three records ran with the machine otherwise idle, which is why they
cost less CPU time.
