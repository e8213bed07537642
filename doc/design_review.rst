=====================
JESCA design review
=====================

1 Findings on the plan
======================

The plan's review raised nine findings. Each is listed with its failing case,
its severity, the fix that the design carries and the bench, row or run that
covers it. A finding whose cover is not built yet says so and stands on the
pending list (signoff/pending).

.. table:: Plan findings R1 to R9

   ====  ==========================================  ========  ===============================================  ==========================================
   Id    Failing case                                Severity  Fix                                              Covered by
   ====  ==========================================  ========  ===============================================  ==========================================
   R1    A sign-only search holds the floor code,    high      A half unit of the DAC is steered to trimn       trim bench: code and residual at 27 C of
         so the residual lies anywhere in one LSB              while trim is asserted and to trimp once it is   every seed. The logic bench with offsets
         and the offset budget reaches 1.1 mV                  released, so the held code is the nearest one    0.05 LSB either side of a level is pending
                                                               (cells/jesca_trimdac.sch)                        (not built yet)
   R2    A check of C against C + 1 reads alike      high      The logic checks C - 1 (expects low) and C + 2   trim bench: fail stays low in every seed.
         from the previous rail and flags 25 to 45             (expects high), clamped, and the code-0 rule is  The logic bench with a rail-integrating
         % of good parts                                       dropped (rtl/jesca_trim.sv). Waits of 600 and    comparator is pending (not built yet)
                                                               4,000 cycles, with the timed seeds in JESCA
                                                               op-amp, Section 6
   R3    The DAC step leaves its 0.476 to 0.500 mV   high      The DAC reference has its own legs in the bias   rows dac_lsb_*, dac_trim_neg_* and
         window in the slow range and over                     (Mia for the slow range, Mia and Mib for the     dac_trim_pos_* at every corner. Mismatch
         temperature                                           fast range), long narrow mirrors whose ratio to  of the reference is not run
                                                               the core current follows the spread of gm1 over
                                                               corners (Design failures, Section 12)
   R4    GBW did not follow from gm1 and Cc, and     medium    gm1 0.53 mS and Cc 1.18 pF (72 MHz at tt),       loop bench prints ugf_mhz at every corner.
         ss_cold settling summed past 150 ns                   JESCA op-amp, Sections 2 to 4                    settle_fast runs at ss_cold
   R5    The trim bench took 6 to 12 minutes a       medium    The logic and its 20 MHz clock run inside the    trim bench timed on one seed of each range
         seed, past CI's time                                  co-simulation, the stage clock rests during the  (21 s fast, 42 s slow, JESCA op-amp,
                                                               search, one kit device with m = 2^k a bit        Section 6). The whole CI run is timed in
                                                                                                                the README
   R6    A precharged ADC capacitor shares its       medium    Every bench that loads the output carries the    all settle, supply, stage and trim benches
         charge, so only 0.12 V is left to settle              ADC network (bench/adc_load.spice), reset to     include bench/adc_load.spice. The
                                                               vcm in the sample phase                          held-capacitor case is not run
   R7    Uncancelled x-to-out switch charge moves    medium    A half-size dummy on x driven by p1eb, and gain  settle_fast and stage print the gain from
         the output by about 2.2 mV                            taken as the slope between two samples           two consecutive samples at every corner.
                                                                                                                The injected offset alone is not printed
   R8    A start-up bench judged against its own     medium    The target is the core current of a transient    startup row at every corner, both ranges,
         end value passes a dead core                          with the start-up gate held low (Design          and the planted fault startup_gate_vdd,
                                                               failures, Section 18), the branch must carry     which fails it at every corner. The first
                                                               under 1 % of the core, and the bench runs 1 us   fault, the start-up device's drain opened,
                                                               and 100 us ramps and a forced zero state         was no longer caught at tt, where the core
                                                                                                                leaves its zero state unaided in 3.15 us
   R9    The search nulls at the gate threshold,     medium    Budgeted as its own line of the offset budget    trim bench prints the residual at 27 C and
         0.3 V above vcm, not at vcm                                                                            the shifts at -10 and 70 C for each seed
   ====  ==========================================  ========  ===============================================  ==========================================

2 Cases from the second reading
===============================

A second reading of the plan and the specification raised six cases. Each was
taken to the shortest simulation or reading that decides it, and the table
gives the outcome.

.. table:: Second-reading cases C1 to C6

   ====  ==========================================  ========  ===============================================  ==========================================
   Id    Failing case                                Severity  Outcome and fix                                  Covered by
   ====  ==========================================  ========  ===============================================  ==========================================
   C1    A range change in mid-search leaves upper   high      Already handled: the logic restarts at the bias  pending: the logic bench is not built yet,
         bits of one range and lower bits of the               wait on any change of the synchronized fast,     and its range-change cases are listed in
         other, and the checks pass a code wrong by            clearing done and fail. A scratch Icarus run     signoff/pending
         one                                                   with a behavioural comparator (not committed)
                                                               gave the clean-run code after changes in
                                                               mid-search and after done, in both directions
   C2    The DAC step drifts out of its window over  high      Fixed: the first reference gave 0.31 to 0.67 mV  own rows dac_lsb_*, dac_trim_neg_* and
         temperature and corners, and the 20 seeds             over the corners. Long narrow reference          dac_trim_pos_* in both ranges at every
         would not show it                                     mirrors, fitted in two attempts, give 0.478 to   corner
                                                               0.498 mV (fast) and 0.483 to 0.495 mV (slow),
                                                               Design failures, Section 12
   C3    Settling is judged at out, not on the 4 pF  high      Fixed: settling and gain are measured on the 4   settle_fast, settle_slow and stage read
         capacitor behind its switch                           pF ADC capacitor                                 the node xadc.s
   C4    A standard-cell buffer on out draws static  medium    Fixed: the comparator path is a kit AND gate     supply bench includes the gate inside
         current while out rests at analog levels              enabled by trim, inside jesca_stage with a cmp   jesca_stage
                                                               port
   C5    done rises before the stage has taken a     medium    Fixed: the clock generator ends the trim hold    stage bench measures gain on the last two
         valid sample                                          only at a falling clock edge (start of a sample  samples after done. A bench that releases
                                                               phase), and done follows the release of trim by  trim in mid-phase is not run
                                                               160 cycles
   C6    The trimmed-offset row would need 120       medium    Wrong count: sampled rows run at the typical     trim bench timed per seed and range, JESCA
         searches (20 seeds, two ranges, three                 corner alone, so the row takes 40 searches. The  op-amp, Section 6
         corners)                                              budget of one CPU minute a search holds (21 s
                                                               fast, 42 s slow a seed)
   ====  ==========================================  ========  ===============================================  ==========================================

3 Findings on the first cut
===========================

The first cut was read as netlists and waveforms and run at the crossings of
the specification's ranges, which gave ten findings. Each is listed with its
failing case, its severity, the fix that the design carries and the row, run
or test that covers it. Figures of the fixes come from the runs named in JESCA
design failures, the op-amp and trim DAC sizing notes and the crossings table.

.. table:: First-cut findings D1 to D10

   ====  ==========================================  ========  ===============================================  ==========================================
   Id    Failing case                                Severity  Fix                                              Covered by
   ====  ==========================================  ========  ===============================================  ==========================================
   D1    The DAC step reads 0.558 mV at ss, 1.32 V,  high      The unit current comes from a replica of the     rows dac_lsb_*, dac_trim_neg_* and
         70 C and 0.411 mV at ff, 1.08 V, -10 C,               input device at the pair's density, driven by    dac_trim_pos_* with at = {temp = [-10,
         against 0.469 to 0.500 mV                             a flat dV (JESCA trim DAC, Section 2). The step  70]} at every corner; the dac lines of
                                                               holds at every corner, crossing and              the crossings table; doc/dac_step.png
                                                               temperature
   D2    Loop DC gain 60.0 dB at ff_hot and 64.8 dB  high      Three-row stacked output sink behind a gate      rows dc_gain and phase_margin on the
         at ss, 1.08 V, 70 C; mirror cascode with              filter, narrower second stage (Design            extracted op-amp; rows opamp_gain_fast
         0.14 V across it                                      failures, Sections 13 and 14). The saturation    and opamp_gain_slow of the op-amp's own
                                                               rows are still missed, and the fast range at     configuration; rows opamp_sat_fast and
                                                               1.08 V, 70 C is a listed miss (Sections 16       opamp_sat_slow, pending; the loop lines
                                                               and 17)                                          of the crossings table
   D3    Fast settling 116.7 ns at ss_cold against   medium    Tail at eight vbp units, gm2 and gmb scaled      stretch row settle_fast_100 on the
         the 100 ns stretch row                                with gm1, Cc set for the margin at ff_hot.       extracted op-amp (pending, stretch);
                                                               103.9 ns extracted at ss_cold (Design            phase_margin at ff_hot
                                                               failures, Section 15)
   D4    Slow-range droop of 0.29 mV/us on the ADC   medium    No leaking device on x; the settle benches       rows droop_fast and droop_slow at every
         capacitor at ff_hot                                   print the droop over the last half of the        corner
                                                               amplify phase
   D5    Controlled sources drive the phases in the  medium    The static benches drive the phases through      loop, noise and opamp_op benches, which
         loop, noise and op-amp benches                        jesca_clkgen with a static clock, its storage    include bench/static_stage.spice; the
                                                               nodes tied                                       model bench's block deck
                                                                                                                (model/fit_blocks.spice)
   D6    The bias core's mismatch enters the step    high      Replica and gm1 on one bias, HBT pair for the    rows dac_*_mc with 20 samples at tt,
         once Iu is not a copy of the core current             PTAT source, enlarged replica and mirrors.       pending after three attempts (Design
                                                               Three attempts left 1.9 % (fast) and 2.5 %       failures, Section 24)
                                                               (slow) of sigma against 0.7 %
   D7    The startup bench aborts at tt, 1.08 V,     medium    The target comes from a transient with the       row startup_cold_low at tt and ff_hot;
         -10 C with bcs resistors                              start-up gate held low, and a target below       the startup lines of the crossings table;
                                                               0.5 uA is refused (Design failures, Section      tests/test_measure.py
                                                               18)
   D8    A weak-inversion CTAT moves Iu 8 to 13 %,   medium    npn13G2 CTAT current through an NMOS-input       rows dac_flat_ss_cold and dac_flat_start
         and the HBT leaves no headroom at                     forcing amplifier with a PMOS pass device,       (start from zero, every corner)
         ss_cold                                               loop stabilised (Design failures, Section 22)
   D9    The folding node carries 0.28 to 0.33 pF    low       Budget of 0.35 pF with wiring, pole gmb / Cx     phase_margin on the extracted op-amp;
         before wiring                                         above 5 GBW (JESCA op-amp, Section 4)            opamp_op prints the folding-node
                                                                                                                capacitance
   D10   Untrimmed sigma of 1.6 to 1.8 mV, most of   medium    Not fixed. The offset budget takes the measured  row offset_trimmed over 20 samples;
         it from the PMOS mirror                               sigma, but the mirror was narrowed to W 12 um    stretch row offset_untrimmed
                                                               for the headroom at o1 (D2), so its area fell
                                                               from 8.4 to 4.8 um2
   ====  ==========================================  ========  ===============================================  ==========================================

4 Findings on the drawn design
==============================

The design with its op-amp and trim DAC drawn was read as netlists and
waveforms, CI was run on a clean clone, and its short benches were run at
further crossings, which gave findings F1 to F10. The plan's revision for them
was read once more, which gave E1 to E5. Each is listed with its failing case,
its severity, the fix that the design carries, and the row, run or test that
covers it. The step's spread over mismatch samples (F4, E2) is still open
and stands on the pending list with its budget. Sections are those of JESCA
design failures.

.. table:: Drawn-design findings F1 to F10, E1 to E5 and G1

   ====  ==========================================  ========  ===============================================  ==========================================
   Id    Failing case                                Severity  Fix                                              Covered by
   ====  ==========================================  ========  ===============================================  ==========================================
   F1    Slow tail of the output step from the       high      Sink M8 on a short triode row M9, its gate line  rows droop_fast and droop_slow at every
         sink's filtered gate line: 0.43 mV/us of              a diode-connected quarter copy (M8r, M9r) on     corner; opamp_op prints the gate line's
         droop at ss_cold (slow), a doublet in the             four vbp units, no filter (Design failures,      time constant; rows model_fast, model_slow
         loop phase                                            Section 46). Droop from the pair's gate current  and logic_bench after the refit
                                                               cancelled by M1c, vcn decap cut (Section 49).
                                                               The phase dip near 15 kHz is the loop bench's
                                                               DC resistor across Cf, not a doublet of the
                                                               op-amp (Section 55)
   F2    Cascode biases do not follow the range:     high      Replica legs for vcp and vcn with a fixed share  rows opamp_sat_fast and opamp_sat_slow,
         -80.8 mV on M6a (fast, ff_hot), -11.0 mV              of core units in both ranges. Met at tt and      pending at ff_hot; the opamp_op lines of
         on M5a (slow, ss_cold)                                ss_cold, not at ff_hot, where the mirror's       the crossings table
                                                               diode side leaves no room (Section 47, three
                                                               attempts)
   F3    Sign-off costs more than the machines       high      114 MOS instances. Trim search on static         the README's table of CPU minutes a bench,
         carry: 351 CPU minutes, 404 MOS instances             answers (Section 45), stage run without the      from the CI run; the before-stop check of
         in the extracted op-amp                               hang (Section 44), dac points without the        the run folders
                                                               fallback (Sections 42 and 43)
   F4    HBT pair of the DAC reference against the   high      Reference reworked from a mismatch budget of     rows dac_*_mc, pending with their figures;
         kit's per-instance area mismatch                      each device (Section 58): npn13G2 pair of 32     the budget in JESCA trim DAC, Section 3
                                                               and 256 instances, one long replica device a
                                                               side, four vbp tail units, strong-inversion
                                                               pass devices. Sigma 1.0 % (fast) and 1.8 %
                                                               (slow) against 0.57 %, led by the 4 um2 vbp
                                                               units of the op-amp tail and the replica tail
   F5    Trim window measured from zero, so the      medium    Ends measured from the offset at zero            rows dac_trim_* at every corner, met;
         op-amp's offset moves it                              differential current, between codes 31 and 32    dac_trim_*_mc pending for the step's
                                                               (Section 51), and that offset printed on its     spread
                                                               own (off_zero)
   F6    The search reaches only part of the window  medium    Two half units (E1): the checks run at -32       logic_bench span cases; two fast-range
         at one end                                            steps (code 0, halves 00) and +32 steps (code    cases stay listed misses from the
                                                               63, halves 11)                                   comparator's 0.10-step threshold (Section
                                                                                                                59)
   F7    The forcing loop's stability is not shown   medium    Loop bench of the forcing loop by Tian's         row dac_forcing_pm (45 degrees, both
                                                               method, and the start from zero in both ranges   ranges, every corner); row dac_flat_start
                                                                                                                in both ranges; the dacref_loop lines of
                                                                                                                the crossings table
   F8    The drawn DAC is not in the settling rows   high      Every stage bench simulates the extracted DAC    the settling, gain, dac, trim and stage
                                                               beside the extracted op-amp. The stalled run     rows of the CI run, whose schematic cells
                                                               was the fixed 0.1 ns step times a 6.6-fold cost  no longer include jesca_trimdac
                                                               a point with the 404-MOS op-amp (Section 56);
                                                               the dac bench reaches its codes by a transient
                                                               (Section 62)
   F9    Skewed process fs, 1.08 V, 70 C: gain       high      Cascode legs and M4 at L 0.5 um, M7 at W 21 um   the crossings table at fs_hot_low,
         3.875, 60.2 dB, a cascode in triode                   (Section 48); the forcing loop converges at fs   fs_cold_low, sf_cold_high and sf_hot_low;
                                                               and sf at -10 C (Section 42)                     the fs_hot_low DC gain is a listed miss
   F10   The start-up branch stays on at ff, 1.32    high      The pull-up is cut off by a run detector once    row startup at every corner; the startup
         V, -10 C with wcs passives                            the core carries current (Section 40)            lines of the crossings table,
                                                                                                                ff_cold_high_wcs included; startup prints
                                                                                                                the branch's share
   E1    One end of the held window cannot be        high      Two half units on half1 and half0: apart when    logic_bench span cases at 31.95 and 32.05
         reached with one half unit                            held (a true zero, 31.5 steps each way), both    steps; rows dac_trim_*; the half-unit rows
                                                               low in the search, both outward for the end      of the DAC's own configuration
                                                               checks (32 steps)
   E2    MOS matching of the replica and its         high      Long replica at M1's density (48 fingers of 10   rows dac_*_mc, pending; the budget in
         mirrors                                               um at L 8 um), strong-inversion mirrors at L 40  JESCA trim DAC, Section 3
                                                               and 64 um; the vbp units remain the largest
                                                               terms (Section 58)
   E3    A large dV compresses with temperature      medium    dV of 19.0 mV chosen with the replica at 16      rows dac_lsb_* at -10 and 70 C at every
                                                               times M1's length, so the step holds over        corner, met
                                                               temperature at every corner
   E4    Slow-range current with the sink's gate     medium    The gate line runs at a quarter of the sink      row idd_slow
         line                                                  current (four vbp units)
   E5    Trim bench time                             medium    RTL in Icarus against static answers, one full   rows offset_trimmed and offset_untrimmed;
                                                               transient search a range for the decision        the CPU table
                                                               timing (Section 45)
   G1    The datasheet claims more than its runs     low       It states the DC gain's output level, the        JESCA datasheet, Sections 3, 4 and 9;
         give                                                  offset rows' netlist, what the noise estimate    README Section 2
                                                               omits, and its tables' design
   ====  ==========================================  ========  ===============================================  ==========================================
