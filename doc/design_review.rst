=====================
JESCA design review
=====================

1 Findings on the plan
======================

The plan was read by reviewers who had no part in it, each working concrete
cases through it. Each finding below holds a failing case, its severity, the
fix that the design carries and the bench, row or run that covers it. A
finding whose cover is not built yet says so and stands on the pending list
(signoff/pending).

.. table:: Plan findings R1 to R9

   ====  ==========================================  ========  ===============================================  ==========================================
   Id    Failing case                                Severity  Fix                                              Covered by
   ====  ==========================================  ========  ===============================================  ==========================================
   R1    A sign-only search holds the floor code,    high      A half unit of the DAC is steered to trimn       trim bench: code and residual at 27 C of
         so the residual lies anywhere in one LSB              while trim is asserted and to trimp once it      every seed. The logic bench with offsets
         and the offset budget reaches 1.1 mV                  is released, so the held code is the nearest     0.05 LSB either side of a level is
                                                               one (cells/jesca_trimdac.sch)                    pending (not built yet)
   R2    A check of C against C + 1 reads alike      high      The logic checks C - 1 (expects low) and         trim bench: fail stays low in every seed;
         from the previous rail and flags 25 to                C + 2 (expects high), clamped, and the code-0    the logic bench with a rail-integrating
         45 % of good parts                                    rule is dropped (rtl/jesca_trim.sv). Waits of    comparator is pending (not built yet)
                                                               600 and 4,000 cycles, timed in doc/failures.md
   R3    The DAC step leaves its 0.476 to 0.500 mV   high      The DAC reference has its own range ratio        rows dac_lsb_fast, dac_lsb_slow,
         window in the slow range and over                     (legs Mia and Mib of the bias, ratio 5.4 in      dac_range_fast, dac_range_slow at tt.
         temperature                                           the netlist). The current that falls with        The temperature-flat reference and the
                                                               temperature is not built yet                     corner figures are pending
   R4    GBW did not follow from gm1 and Cc, and     medium    gm1 0.53 mS and Cc 1.18 pF (72 MHz at tt),       loop bench prints ugf_mhz at every
         ss_cold settling summed past 150 ns                   doc/opamp_sizing.rst                             corner; settle_fast runs at ss_cold
   R5    The trim bench took 6 to 12 minutes a       medium    The logic and its 20 MHz clock run inside the    trim bench timed on one seed of each
         seed, past CI's time                                  co-simulation, the stage clock rests during      range (doc/failures.md); the whole CI
                                                               the search, one kit device with m = 2^k a bit    run is timed in the README
   R6    A precharged ADC capacitor shares its       medium    Every bench that loads the output carries the    all settle, supply, stage and trim benches
         charge, so only 0.12 V is left to settle              ADC network (bench/adc_load.spice), reset to     include bench/adc_load.spice; the held
                                                               vcm in the sample phase                          capacitor case is not run
   R7    Uncancelled x-to-out switch charge moves    medium    A half-size dummy on x driven by p1eb, and       settle_fast and stage print the gain from
         the output by about 2.2 mV                            gain taken as the slope between two samples      two consecutive samples at every corner;
                                                                                                                the injected offset alone is not printed
   R8    A start-up bench judged against its own     medium    The target is the core current of an operating   startup row at every corner, both ranges,
         end value passes a dead core                          point with the start-up device opened by alter,  and the planted fault startup_open, which
                                                               the branch must carry under 1 % of the core,     must fail it at every corner
                                                               and the bench runs 1 us and 100 us ramps and a
                                                               forced zero state
   R9    The search nulls at the gate threshold,     medium    Budgeted as its own line of the offset budget    trim bench prints the residual at 27 C and
         0.3 V above vcm, not at vcm                                                                            the shifts at -10 and 70 C for each seed
   ====  ==========================================  ========  ===============================================  ==========================================

2 Cases from the second reading
===============================

A second reading of the plan and the specification raised six cases. Each was
taken to the shortest simulation or reading that decides it.

.. table:: Second-reading cases C1 to C6

   ====  ==========================================  ========  ===============================================  ==========================================
   Id    Failing case                                Severity  Fix or finding                                   Covered by
   ====  ==========================================  ========  ===============================================  ==========================================
   C1    A range change in mid-search leaves upper   high      The logic restarts at the bias wait on any       Icarus self-check of the logic (changes
         bits of one range and lower bits of the               change of the synchronized fast, clearing done   of fast in mid-search and after done,
         other, and the checks pass a code wrong by            and fail                                         both directions) was run once and passed;
         one                                                                                                    the committed logic bench is pending
   C2    The DAC step drifts out of its window       high      Open: the LSB is 0.492 mV (fast) and 0.486 mV    rows dac_lsb_* and dac_range_* at tt;
         over temperature and corners, and the                 (slow) at tt, inside the window, but the        corners and temperature are pending
         20 seeds would not show it                            temperature-flat reference is not built
   C3    Settling is judged at out, not on the       high      Settling and gain are measured on the 4 pF       settle_fast, settle_slow and stage read
         4 pF capacitor behind its switch                      ADC capacitor                                    the node xadc.s
   C4    A standard-cell buffer on out draws         medium    The comparator path is a kit AND gate enabled    supply bench includes the gate inside
         static current while out rests at analog              by trim, inside jesca_stage with a cmp port      jesca_stage
         levels
   C5    done rises before the stage has taken a     medium    The clock generator ends the trim hold only at   stage bench measures gain on the last two
         valid sample                                          a falling clock edge (start of a sample phase),  samples after done; a bench that releases
                                                               and done follows trim's release by 160 cycles    trim in mid-phase is not run
   C6    The trimmed-offset row would need 120       medium    Wrong count: sampled rows run at the typical     trim bench timed per seed and range
         searches (20 seeds, two ranges, three                  corner alone, so the row takes 40 searches.     (doc/failures.md)
         corners)                                              The budget of one CPU minute a search stands
   ====  ==========================================  ========  ===============================================  ==========================================
