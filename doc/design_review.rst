Design review
=============

The plan was reviewed before design work (R1 to R9), and the first cut was reviewed after
the whole macro first worked at typical (R10 to R22); a second reading of the plan found two
cases, and applying R8 showed one more fault in the plan (R23). The signed-off design was
reviewed again (R24 to R32), and so was the plan's work past the specification (R33 to R38
and, for the I/O rail channel and the modes for firmware, R39 to R46; R47 to R51 come from a
reading of the drawn macro), whose rows name their own runs. Each row gives the failing
case, its severity, the fix or the reason for none, and the run that covers it with its
figure. Figures come from the clean-clone CI run of commit d3b5454 (`.ci/run`) unless another run is named; tt is 1.2 V and 27 C, slow is
ss with wcs passives at 1.08 V and 0 C, and fast is ff with bcs passives at 1.32 V and 85 C.
Figures marked extracted come from benches that simulate the drawn core's extracted netlist,
and since the macro is drawn, the extracted macro (rows R2 and R36 to R38 name that run).

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Run and figure
   * - R1 response
     - Typical, Ch 1 pF, IL 8 nA: attack, filter lag and a clock add to 1.9 to 2.2 us against 2 us.
     - Serious
     - Ch_eff 0.5 to 0.7 pF counted with gates, well and wiring; Cc at least 8 Ch_eff; loop crossing near 0.55 MHz; response tone 1.5 times the trip measured at that point. On the drawn core the hold caps went from 19u to 17u to keep Ch_eff near 0.61 pF.
     - benches/resp.py, four tone phases and two clock phases, extracted: 1.40, 1.40 and 1.40 us at tt, slow and fast (limit 2 us).
   * - R2 coupling corner
     - Rhigh bcs at 85 C with cmim -10%: the corner reaches 0.85 MHz and hf_50mhz fails at fast.
     - Serious
     - Flat coupling, Rb*Cc of 4.1 us at tt; on the drawn macro the plate grew to 64 x 76 um (4.9 us), since IN_M's wiring in the macro took 0.02 dB more.
     - benches/macro_ac.sp on the extracted macro, clean-clone CI run of b0d5e19: -0.075, -0.065 and -0.094 dB at 1 MHz (limit -0.1 dB); hf_50mhz, extracted macro: 0.79, 0.69 and 1.10 dB (limit 1.5 dB).
   * - R3 DTMOS Is spread
     - Is/IL reaches about 16 at fast, 85 C, and the replica sink leaves saturation at slow.
     - Serious
     - VB 0.45 V; W/L 4 so that Is/IL <= 0.2 at fast and VO_R >= 0.17 V at slow.
     - benches/dtmos_dc.sp: Is/IL 0.0008, 0.00003 and 0.053; VO_R 0.256, 0.193 and 0.350 V.
   * - R4 pair B headroom
     - Pair B on an NMOS mirror at 30 to 70 mV inputs has no source-drain voltage.
     - Serious
     - First stage folded into NMOS sources near 0.16 V; VR 30 mV.
     - benches/ota_dc.sp (schematic): headroom 137, 200 and 37 mV; gain error -0.23, -0.32 and +0.20 %. On the extracted core (signoff/core.toml): -0.23, -0.32 and +0.21 %.
   * - R5 comparator kickback
     - Kickback lands on unequal source impedances at VD and VTH: several mV of offset.
     - Serious
     - Equal cap_cmim on both inputs and a continuous preamplifier before the latch.
     - benches/cmp_ramp.sp at tt, 1.08 and 1.32 V, 0 and 85 C: 0.07 to 0.17 (limit 1 mV) mV.
   * - R6 trim search
     - Stale and unsettled decisions: the MSB judged 17% low, or a stale 1 keeps bit 3.
     - Serious
     - Ignore FLAG after start (256 clocks, then 2048 after case 1), blank 8 clocks after each bit, read FLAG over 16 clocks at falling edges, reset to code 16; rtl/howrip_trim.sv, and benches/trimsearch.py reads its counts from it.
     - Transistor search against a static-code sweep at tt (benches/codes.py, CI run of 1453bdd): code 16, 50 mV less trip(16) 1.01 mV, trip(17) less 50 mV 0.42 mV. Icarus bench (logic_bench) with FLAG one clock late, VTH 0.25 us, hold 3.4 us and a 3-code hold ripple: every true code 0 to 31 picked, 0 failures; BLANK = 8 holds about 1% of margin at 0.25 us (doc/design-notes.md).
   * - R7 supply-ripple base
     - 10% of VD at trip includes the G*VR pedestal, so the budget was 26% against the 20% limit.
     - Serious
     - The base is the replica-subtracted output at trip; PB decoupled to AVDD; indirect compensation.
     - See R14.
   * - R8 trim range at 85 C
     - Taps uniform in dV leave 3 sigma, not 4, on the high side at fast.
     - Serious
     - Codes 0 and 31 at 23 and 70 mV tones; taps half a step above the formula (see R23).
     - trim_range, 8 samples a corner, extracted: codes 16 to 18, 15 to 18 and 16 to 19 (limits 2 and 29). 30 samples a corner: doc/mismatch.md.
   * - R9 CI time
     - About 30 trips and 39 searches at 20 us each exceed the 30 minute aim.
     - Serious
     - Benches start from a DC point; trips interpolated from settled margins and confirmed by FLAG.
     - See R17.
   * - R10 FLAG pulses
     - At fast, FLAG pulses for about 1.5 ns at some rising CLK edges.
     - Serious
     - Found to be the idle SR latch flipping within one solver step; the latch's stack order and 25 fF on Q and QB hold it (doc/design-notes.md).
     - benches/cmp_pulse.sp with real drivers, ramps both ways and 60 mV overdrive both ways: 0, 0 and 0 pulses.
   * - R11 preamplifier bias
     - The preamplifier's tail follows AVDD and the corner (0.6 to 1.6 uA).
     - Serious
     - The tail copies PB (2 uA); the core has a PB port.
     - cmp_ramp and cmp_pulse at every corner (above); supply current 14.2 uA.
   * - R12 mismatch spread
     - The untrimmed trip's sigma is 3.6 codes; 4 sigma passes code 29.
     - Serious
     - Fold sinks of 405 um^2 in three series units, 0.29 uA folded up, output sink on its own diode.
     - trim_range, 8 samples a corner, extracted: codes 16 to 18, 15 to 18 and 16 to 19. 30 samples a corner on the extracted core (`make mismatch` at commit 7c0c7c8): codes 12 to 18, 12 to 18 and 12 to 19, sigma 1.56, 1.63 and 1.82 codes, the mean at least 7.0 sigma inside codes 2 and 29 (doc/mismatch.md).
   * - R13 coupling cap plates
     - The cap's bottom plate and its substrate capacitance sit on IN.
     - Minor
     - SIG on the bottom plate, IN on the top plate, in both couplers.
     - benches/cpl_ac.sp (above).
   * - R14 ripple read where it moves
     - The hold-node difference has no path to AVDD in the schematic, so the row cannot fail.
     - Serious
     - The shift is read at VD; the hold-node move is printed beside it.
     - benches/ripple.py at code 2, extracted: 4.4, 4.6 and 4.7% (limit 20%); flags 0, 0 and 0.
   * - R15 hold ripple at VD
     - 2.6 mV peak of ripple referred to dV against the plan's 1.5 mV.
     - Minor
     - None in the circuit: the model carries the hold ripple (the rectifier equation's periodic wave through the gain stage's response); the hf row is watched on the extracted core.
     - hf_50mhz, extracted, CI run of 1453bdd: 0.84, 0.72 and 1.02 dB (limit 1.5 dB); model_agreement 1.45, 1.73 and 0.06%.
   * - R16 FLAG before the first clock
     - The SR latch powers up either way.
     - Minor
     - A datasheet item; the trim search ignores FLAG after start.
     - doc/datasheet.md, known behaviour.
   * - R17 CI time
     - 31 to 32 minutes on 8 cores before the core is extracted.
     - Serious
     - Independent runs of a bench side by side; trips started from a predicted bracket; high-frequency trips settle 20 us; a shorter comparator ramp; the ladder's outer stretches in one piece each and an NMOS-only selector (the ladder had taken three quarters of each macro transient); 25 ns steps at most at 1 MHz.
     - doc/ci-time.md: 33.4 minutes at d3b5454, 23.6 minutes (170 CPU minutes) at bdf6eaf, and 28.5 minutes (197 CPU minutes) with the model, the logic, its flow and the production step in the clean-clone CI run of 1453bdd.
   * - R18 fold-sink headroom
     - Strong-inversion fold sinks leave pair B no headroom at fast.
     - Serious
     - The sinks stay near weak inversion and get area instead.
     - ota_dc headroom at fast: 37 mV.
   * - R19 mirror and phase margin
     - A larger PMOS mirror costs 8 to 15 deg.
     - Serious
     - The mirror and the output device stay; the drawn wiring's loss is bought back with a 24 fF cap across R2.
     - benches/stab.sp, loop broken between VDA and VD, extracted: 60.7, 62.3 and 60.7 (limit 60) deg.
   * - R20 stability on the drawn core
     - stab.sp breaks the loop between separate ota and fb instances.
     - Serious
     - The core has VDA and VD ports; howrip joins them; stab.sp breaks the loop between them.
     - As R19.
   * - R21 DTMOS wells
     - About 21 fF of well junction on each hold node is in neither netlist.
     - Minor
     - layout/core.py writes each well's junction capacitance from its drawn size; the benches add it beside the extracted core (37 fF on each hold node, 75 and 80 fF on the pair sources).
     - resp and hf, extracted (above).
   * - R22 unequal rectifier routes
     - The main nets reach both ends of the A B B A row, the replica's only the middle.
     - Minor
     - Equal dummy wire on VO_R and IN_R; IN_M beyond VO_M from VO_R.
     - hold_wiring_balance (signoff/core.toml): VO_M 69.3 fF, VO_R 69.0 (spread 0.28 fF, run of commit 1ce481a) fF.
   * - R23 half-step offset
     - Shifting every tap half a step does not centre the trimmed error, because the search runs against the same taps.
     - Minor
     - None in the ladder: the offset is kept; centring needs a tap half a step lower while searching.
     - benches/codes.py (R6 row above): the trimmed trip stays 0 to 1 step below 50 mV.
   * - Case 1: search soon after power-up
     - After a fast ramp of the core rail FLAG stays high for tens of microseconds; a 256-clock wait keeps every bit.
     - Serious
     - The trim logic waits 2048 clocks; the model checks the wait against the hold node's discharge at each corner, and the production step has a case that starts with a 1 us rail ramp.
     - CI run of 1453bdd: trim_wait 127.9, 120.9 and 140.3 us of margin; production_ramp 0 (the same code after the ramp at every corner); logic_bench power-up cases picked their codes (in a copy with a 256-clock wait, codes 0, 7, 15 and 16 picked 31).
   * - Case 2: tone start phase
     - A tone that starts downward is flagged half a period later.
     - Serious
     - The response is the worst of four start phases and two clock phases; response_downward_start prints the downward start.
     - benches/resp.py, extracted: 1.25, 1.25 and 1.25 us.
   * - R24 phase margin
     - 60.84 and 60.80 deg at tt and fast on the extracted core against 60: any change to the core's wiring moves it under the limit.
     - Serious
     - Won at the non-dominant poles: the folded core (R31) brings FB, YD, Y1 and VDA from 61, 34, 38 and 43 fF of wiring to 19.6, 10.5, 14.2 and 10.1 fF, and the output stage runs at 1.58 uA instead of 1.19 uA. The compensation cap is unchanged.
     - benches/stab.sp, extracted, clean-clone CI run of c5732cc: 65.5, 66.6 and 64.8 deg at tt, slow and fast (goal 63); response 1.35, 1.4 and 1.4 us (goal 1.8 us).
   * - R25 headroom at the crossings
     - ff devices with wcs passives: pair B keeps 8.3 mV above 4*phit + 50 mV, gain error +0.96%.
     - Serious
     - The fold nodes sit at an NMOS diode's Vgs (6u x 4u under the cascode bias diode) instead of a PB current into rppd, so they fall with the devices as pair B's source does; the tails are cascoded by a short unit. gain_stage_headroom and gain_stage_gain now hold to 50 mV and 0.5% in signoff/howrip.toml and at the crossings.
     - make crossings at commit c7095bd, schematic (doc/crossings.md): headroom 110.4, 54.7, 115.2 and 51.9 mV and gain error +0.28, -0.40, +0.21 and +0.19% at slow_cold_high, fast_hot_low, ss_bcs and ff_wcs; every row met. Clean-clone CI run of c5732cc: benches/ota_dc.sp (schematic) headroom 92.5, 115.2 and 51.9 mV and gain error +0.34, +0.22 and +0.15%, core_gain on the extracted core +0.35, +0.22 and +0.16% at tt, slow and fast.
   * - R26 temperature drift after trim
     - The trimmed trip moves -4.3% at 0 C and +9.5% at 85 C at tt.
     - Performance, deferred
     - None in the analog blocks (R33, R34); a later temperature mode of the trim logic.
     - trip_trimmed and trip_trimmed_10pct, extracted, clean-clone CI run of c5732cc: 46.39 to 53.21 mV over every corner, supply and temperature (stretch limits 45 and 55 mV).
   * - R27 CI time
     - 33.4 minutes in a clean clone; about 20 ngspice processes on 8 cores.
     - Serious
     - Each bench keeps at most three runs of its own going (hf six, production three), and every run holds one of the machine's slots, a lock file a core, so no more ngspice runs than cores; the production step's case from the operating point runs the logic with a 256-clock wait; hf starts its high-frequency searches where the model's offset puts them, two runs each instead of four; the trimmed trip is found while the power-up case runs.
     - doc/ci-time.md: 29.5 minutes and 198 CPU minutes in the clean-clone CI run of c5732cc, with nothing else on the machine (aim 30); 33.4 minutes at d3b5454.
   * - R28 untrimmed spread
     - The datasheet's error before trim was the nominal design alone.
     - Serious
     - The datasheet gives the untrimmed trip's spread over 30 mismatch samples a corner on the extracted core, and the production step on the two tt samples whose codes lie furthest from 16 (make mismatch).
     - make mismatch at commit 7c0c7c8, extracted core (doc/mismatch.md): untrimmed trip 49.27, 47.86 and 52.34 mV mean, sigma 2.10, 2.04 and 2.28 mV, 46.03 to 53.37, 44.72 to 51.79 and 46.98 to 57.04 mV at tt, slow and fast. Production step at commit 077c698 on tt samples 9 and 6: codes 12 and 13 (as the transistor search), trip 53.37 to 49.78 mV and 52.45 to 48.20 mV (+6.74% to -0.45%, +4.91% to -3.60%).
   * - R29 FLAG near the trip
     - FLAG pulses at the tone's frequency near the trip; the datasheet said it is high while the peak is above the trip.
     - Minor
     - The datasheet describes the pulse train and how firmware reads FLAG (an edge sampled on the falling CLK edge, or a sticky bit).
     - doc/datasheet.md, Reading FLAG, from the sweep and resp waveforms of the CI run of d069a9f: 200 to 300 ns a period 2.5 to 3% above the trip.
   * - R30 solver stops
     - "Timestep too small" naming the main hold node.
     - Minor
     - Cause found, not mended: one Newton solve at a clock edge runs away in the comparator's latch to NaN, and ngspice restarts every smaller step from that iterate, which the compiled PSP does not limit; the node named is the matrix's first. No netlist change or single tolerance held (doc/design-notes.md), so the retries stay and a run that stops on every retry fails its bench.
     - Trim searches at tt, schematic, seeds 1 to 30, no retries: 5 stops with gear, 3 with reltol 1e-4 and the trapezoidal rule. make mismatch at commit 7c0c7c8, extracted core, with the retries: 6 of 90 trim searches and 9 of 361 sweep runs stopped once, 2 of those searches twice, and every one finished on a retry; the production step at 077c698 retried 3 of 21 runs, all finished.
   * - R31 core area
     - 77684 um^2, eight times the plan's area.
     - Serious
     - The divider's units as six 64 um pieces side by side, the mirror devices in seven rows under the caps, the fold sinks in two rows, shared track channels; the IL sinks stay interleaved but no longer between halves of the input diode.
     - core.area_um2 in signoff/core.toml: 21865 um^2 (goal 25000), DRC 0, LVS matched, hold_wiring_balance 0.13 fF.
   * - R32 eight mismatch samples
     - CI's 8 samples say little about sigma.
     - Minor
     - None in CI; make mismatch runs 30 samples a corner on the extracted core of the current design.
     - See R28.
   * - R33 and R34 temperature-tracking span
     - A span in rhigh does not fit its budget and its ratio spread pushes the code past 29.
     - Withdrawn
     - Nothing changes in the analog blocks: the threshold stays a 5-bit rppd string.
     - As R26.
   * - R35 the second crest
     - Every phase-margin gain on record cost the downward start's second crest.
     - Serious
     - Margin won at the non-dominant poles, not by a larger compensation cap or feed-forward cap; resp prints VD - VTH at the second crest as the row response_downward_crest.
     - benches/resp.py, extracted, clean-clone CI run of c5732cc: crest margin 12.0, 7.2 and 20.6 mV at tt, slow and fast; downward start flagged after 1.2, 1.25 and 1.25 us.
   * - R36 stability on the drawn macro
     - With VDA and VD one net in the drawn macro, stab could neither break the loop nor reach the extracted core.
     - Serious
     - The drawn leaf macro keeps VDA and VD as separate pins; the delivered cell howrip joins them with one strap; every bench joins them as howrip does, and benches/stab.py breaks the loop between them with a copy of VD's load (the divider, a comparator and VD's extracted wiring, 26 fF) on VDA.
     - benches/stab.py on the extracted macro, clean-clone CI run of b0d5e19: 64.9, 66.1 and 64.2 deg at tt, slow and fast (limit 60 deg).
   * - R37 CI time with the macro extracted
     - The drawn string as some 92 units would add 40% to every macro transient, and CI would pass 39 minutes.
     - Serious
     - The string's four outer stretches are one bent rppd piece each (layout/ladder.py); the extreme-sample trims run in make mismatch only. The extraction still left 75 rppd bodies as nodes held through 1e15 Ohm, with which the current bench's run took 125.7 s against 31.9 s: the macro benches' decks set rshunt to 1 TOhm (doc/design-notes.md).
     - Clean-clone CI run of b0d5e19: 24.3 minutes on 8 cores (doc/ci-time.md).
   * - R38 the LEF over the hold nodes
     - A chip wire in TopMetal2 across a hold cap's top plate adds about 0.4 fF, unequal on main and replica.
     - Minor
     - layout/howrip.py writes howrip's LEF abstract with obstructions on Metal1 to Metal5 over all but the outer 1.2 um, on all of TopMetal1, and on TopMetal2 inside the AVDD ring.
     - signoff/macro.toml, lef check in the clean-clone CI run of b0d5e19: passed (size, pins on their metals, all metal under a pin or an obstruction).
   * - R39 CI time of the I/O rows
     - Priced with two channels in every I/O bench, the I/O rows take about 190 CPU-minutes against the 45 that six minutes of CI allow.
     - Serious
     - The I/O channel is a leaf of its own (iochan) and its rows run on it alone; only function_delivered, crosstalk and io_power_up simulate the whole howrip; response_io and io_stability run at tt; power_up clocks the comparators only in the windows that it judges (13 us, then 10.5 us and 3 us, doc/design-notes.md).
     - Clean-clone CI run of f3d8e34: 27.4 minutes on 8 cores (doc/ci-time.md), but the I/O benches' ngspice runs took 56.1 minutes against 45; that stands in signoff/pending.
   * - R40 a shared VB
     - VIO falling from 3.6 V at fast pulls VB 55 to 65 mV down across the string and raises FLAG on a 0.9x-trip tone.
     - Serious
     - Each leaf has its own string (own VB, VR and VTH); the leaves share AVDD, AVSS, VREF and CLK only.
     - benches/power_up.py on the extracted howrip, clean-clone CI run of f3d8e34: no FLAG at tt, slow and fast with a 45 mV tone on SENSE; benches/crosstalk.py: each channel's trip moves by at most 0.0005 and 0.021 code steps at tt and fast (limit 1).
   * - R41 temperature mode's budget
     - The search's one-sided step and round-to-nearest offsets add to -5.3% at 85 C.
     - Serious
     - Offsets whose rounding residual lies opposite the search's side; a row within 5% at 0 C and 85 C and at the switch temperatures.
     - Open: the temperature mode comes with the modes for firmware; listed in signoff/pending.
   * - R42 no trimmed code in the field
     - After a field reset the modes work from code 16.
     - Serious
     - Load inputs and a valid bit per code.
     - Open: comes with the modes for firmware; listed in signoff/pending.
   * - R43 the I/O rail's power-up latches the held alarm
     - FLAGIO stays high for about 50 us after VIO rises at slow.
     - Serious
     - An enable per channel, FLAGIO masked with it low, and each alarm blind for 2048 clocks after an enable, a clear or a new valid code.
     - Open: comes with the modes for firmware; listed in signoff/pending. benches/power_up.py shows FLAGIO low again from 197 to 200 us after each step (f3d8e34, tt, slow and fast).
   * - R44 io_power_up at its largest step
     - At 3.6 V with wcs passives Rb*C is longest and IN moves most.
     - Minor
     - make crossings runs benches/power_up.py at ff devices with wcs passives, 1.32 V, 85 C and 3.6 V.
     - make crossings at 4f0111d (doc/crossings.md): IN down to -0.486 V, the DTMOS gate to source at most 0.794 V (limit 1.32 V), no FLAG, and FLAGIO low from 197 to 200 us.
   * - R45 the division
     - Four units in series would give k = 1/29.
     - Minor, fixed in the plan
     - Cc is four units in parallel and Cs seven; the MIM's 15 V breakdown (SG13G2 Process Specification Rev. 1.2, section 2.12) needs no series pairs at 3.15 V. A 32 fF cap_cmim from IN to SIG restores k against IN's other loads.
     - signoff/cpl_io.toml on the extracted coupler: io_ratio +0.02, +0.16 and -0.29% at tt, slow and fast (limit 1%), io_coupling 0.024, 0.017 and 0.046 dB (limit 0.1 dB); function_io on the extracted I/O leaf, f3d8e34: 135.2, 131.3 and 143.0 mV at tt, slow and fast (110 to 165 mV). The planted fault cpl_io_swapped (k = 7/11) is caught by function_io.
   * - R46 area with two leaves
     - Two leaves with their rings come to about 95000 um^2 against the single macro's 50000.
     - Minor
     - Each leaf at most 50000 um^2, howrip at most 105000 um^2, the leaves mirrored side by side with their AVSS rings merged.
     - layout/howrip.py and signoff/macro.toml: corechan 49419 um^2, iochan 49939 um^2, howrip 98800 um^2 (doc/layout.md).
   * - R47 records older than the drawn macro
     - doc/mismatch.md, doc/records.md and doc/crossings.md describe older netlists than CI simulates.
     - Serious
     - The three records remade on the final design with both channels, each naming its commit.
     - Partly: doc/crossings.md is from make crossings at 4f0111d on the extracted leaves and howrip. Open for doc/mismatch.md and doc/records.md, which are remade with the modes for firmware; listed in signoff/pending.
   * - R48 rectifier_law's margin
     - -9.78% at fast against 10%, and not run at the crossings.
     - Minor
     - make crossings runs rectifier_law and coupling_flat on the extracted leaf at every crossing. The cause, split by simulation (doc/design-notes.md): the in-phase feedthrough of the tone through the DTMOS's 11.7 fF onto the hold node (-4.1%), the diode's n at the tone's currents (-2.3%), IN_M's 5.5 fF of wiring beside VO_M (-2.0%) and the discharge between crests (-1.2%).
     - make crossings at 4f0111d: rectifier_law -7.6 to -9.8% (limit 10%), coupling_flat on the leaf -0.065 to -0.094 dB (limit -0.1 dB), every crossing met.
   * - R49 the delivered strap on VD
     - The strap adds about 4.9 fF to VD, 2% of its input cap.
     - Minor
     - None: the phase margin keeps over 4 deg above its limit, and 2% more load on VD moves it by far less.
     - gain_stage_stability, f3d8e34: 64.9, 66.1 and 64.2 deg at tt, slow and fast (limit 60 deg).
   * - R50 narrow supply straps
     - 0.29 um straps leave IR drop that the capacitance-only extraction does not see.
     - Minor
     - Every block's supply straps at least 1 um wide (the comparator's AVSS strap 2 um); doc/layout.md gives each strap's squares and resistance from the kit's sheet resistance.
     - doc/layout.md: the longest strap, the comparator's AVSS, 37 squares and 3.3 Ohm; DRC 0 in signoff/macro.toml (f3d8e34).
   * - R51 opening summaries and stale sentences
     - spice/macro.spice opened with a summary of ports and signal path; benches/howrip_tb.py's docstring listed every stimulus; the datasheet described an older netlist.
     - Minor
     - spice/corechan.spice (once macro.spice) and spice/iochan.spice open with their title line; the test bench's sources are explained beside each line of its deck. The datasheet is remade with the modes for firmware.
     - Read in the files; the datasheet is open and listed in signoff/pending.
   * - R52 rail fall after a fast rise
     - The charged main hold node can put over 1.65 V VGS across the DTMOS.
     - Serious
     - The datasheet asks that the rail stay up until the node discharges.
     - No bench runs this sequence.
