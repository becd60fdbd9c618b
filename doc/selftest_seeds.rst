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

Run again with KLU
------------------

The whole-circuit decks then took KLU in place of SPARSE 1.3 (6f7e97f), which changes the numerics
of every record, so the same ten samples were run again. Run: a clean clone of 6f7e97f on
2026-12-25, 8-core machine, schematic core, tt, 1.20 V, 27 C. `make selftest-seeds` took 5232 s
of wall time and 15258 CPU-s, children included. Other simulations shared the machine all along
(`make plots`, a sign-off with the extracted core and, from 20:07, a clean-clone `.ci/run`), so
the CPU times below are not comparable with those above.

========================  ======  ========  ==============  ===============  ==========  ======
record                    `pass`  DONE, us  period, clocks  frequency error  timepoints  CPU-s
========================  ======  ========  ==============  ===============  ==========  ======
typical, no mismatch      1       309.503   54              -1.8423%         154855      1379.8
sample 20001              1       309.503   54              -1.8423%         154843      1390.2
sample 20002              1       309.503   54              -1.8423%         156064      1378.6
sample 20003              1       309.503   54              -1.8423%         156733      1394.3
sample 20004              1       309.503   54              -1.8423%         155200      1372.9
sample 20005              1       309.503   54              -1.8423%         155923      1404.4
sample 20006              1       309.503   54              -1.8423%         160025      1425.5
sample 20007              1       309.503   54              -1.8423%         156371      1403.8
sample 20008              1       309.503   54              -1.8423%         154729      1350.5
sample 20009              1       309.503   54              -1.8423%         154446      1347.5
sample 20010              1       309.503   54              -1.8423%         156009      1380.7
========================  ======  ========  ==============  ===============  ==========  ======

Again every record ran to its end at 320 us, none stopped, and each passed with four periods of
54 clocks and DONE at 309.5 us; there is no listed miss. Each record took nearly the same
timepoints it took with SPARSE 1.3 (at most 0.03% apart).

Run again on the extracted core
-------------------------------

The whole-circuit benches then took the drawn core, extracted by signoff and reduced by
`layout/reduce.py` (aecd870), so the ten samples were run again on it. Run: a clean clone of
aecd870, started on 2026-12-26 at 00:56 on the 8-core machine, tt, 1.20 V, 27 C. It ended at
about 02:15. `make plots`, two self-test records for a cost comparison and, from 01:45, a
clean-clone `.ci/run` shared the machine, so the CPU times below (17716 CPU-s in all) are not
cost figures. The draw is the same (`--seed 2`), but the extracted netlist names and orders its
devices otherwise than the schematic, so a sample need not give each device the mismatch it had
on the schematic core.

========================  ======  ========  ==============  ===============  ==========  ======
record                    `pass`  DONE, us  period, clocks  frequency error  timepoints  CPU-s
========================  ======  ========  ==============  ===============  ==========  ======
typical, no mismatch      1       309.503   54              -1.8423%         161057      1582.1
sample 20001              1       309.503   54              -1.8423%         160259      1598.3
sample 20002              1       309.503   54              -1.8423%         163018      1625.2
sample 20003              1       309.503   54              -1.8423%         166159      1676.1
sample 20004              1       309.503   54              -1.8423%         163792      1637.9
sample 20005              1       309.503   54              -1.8423%         163360      1634.9
sample 20006              1       309.503   54              -1.8423%         163205      1619.8
sample 20007              1       309.503   54              -1.8423%         162659      1607.6
sample 20008              1       309.503   54              -1.8423%         166348      1592.9
sample 20009              1       309.503   54              -1.8423%         165189      1571.4
sample 20010              1       309.503   54              -1.8423%         163066      1569.7
========================  ======  ========  ==============  ===============  ==========  ======

Every record ran to its end at 320 us, none stopped with "timestep too small", and each passed
with four periods of 54 clocks and DONE at 309.5 us; there is no listed miss. The records took 2 to
8% more timepoints than on the schematic core with KLU, as the sign-off's self-test records did.
