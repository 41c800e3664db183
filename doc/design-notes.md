# howrip design notes

Each design failure met on the way: what failed, its cause, its fix. Figures are from the
schematic (transistors with estimated wire loads) at the corner named, from the bench named,
unless a note says that they come from the extracted core.

## Comparator kickback on unequal drivers (cmp, design review R5)
- Failed: with the StrongARM's PMOS pair (4u x 1u) straight on INP and INN, each clock edge put
  about 20 fC of channel charge on the inputs: a 40 to 100 mV common-mode kick on the equal
  0.22 pF caps. VD recovers through about 20 kOhm (the gain stage) and VTH through about
  60 kOhm (string and tree), so during the 1 to 2 ns of the decision the kick was 5 to 15 mV
  differential, and 3.6 mV was left at the end of a cycle; a -1 mV input decided wrong at tt
  (block deck, inputs modelled as sources behind 20 and 60 kOhm). Dummies clocked in the
  opposite phase removed the residue but not the error during the decision.
- Cause: equal caps keep the kick common-mode only when the two source impedances are equal.
- Fix: an always-on PMOS preamplifier (gain 4.7 to 7.2) in front of the latch; its input charge
  does not change with the clock, and its outputs sit on equal rhigh loads and equal caps.
  Cost: about 1.3 uA at tt and one clock of latency after an input step (output time
  constant about 50 ns). Still open: its tail is a long PMOS with its gate at AVSS (0.6 to
  1.6 uA over the corners); it should take its current from the bias block.

## Gain stage: NMOS Miller second stage (ota, design review R4)
- Failed: the plan's NMOS Miller second stage gave 4.1 mV of systematic input offset and its
  output device left saturation near VD = 0.13 V (block decks at tt).
- Cause: the first stage's folded output had to sit at an NMOS gate voltage, unlike its
  mirror side, so the two cascodes saw unequal drains.
- Fix in the first cut: a PMOS common-source second stage (offset 0.11 mV at tt, swing down
  to 0.15 V). That fix failed the supply-ripple case, below.

## Gain stage: supply ripple reaches VD (ota; ripple bench, code 2)
- Failed: under the 60 mV peak-to-peak 1 MHz square on AVDD, VD jumped by +38 mV at each rising
  edge and decayed over about 0.3 us; the threshold at code 2 is only 34 mV above VD's quiet
  level, so FLAG rose 24 times in two runs (benches/ripple.py at tt; limit: none). The
  replica-subtracted output moved by only 12 uV (0.06% of its value at trip).
- Cause: the PMOS second stage's gate node is high impedance; with the Miller capacitor from
  that gate to VD, an AVDD step changes the output device's source-gate voltage, and its
  current kicks VD until the 0.5 MHz loop recovers.
- Tried: the plan's NMOS second stage with a PB-gated PMOS pull-up rejected the step well
  (0.5 mV at tt) but failed the 1% gain error at fast, 85 C (-1.5 to -5.5% over eight size and
  bias variants): the sink's gate voltage (0.27 to 0.36 V there) cannot cover the sink's and
  the cascode's saturation voltages together, and the output device left saturation at
  VD = 0.15 V.
- Fix: indirect compensation. The compensation cap (cap_cmim 17u x 17u) runs from VD to the
  folded cascode's low-impedance source X1 instead of the output device's gate, so that gate
  follows AVDD with the PMOS mirror. VD's peak move under the square fell from 45 to 3.5 mV at
  tt (4.1 mV slow, 3.0 mV fast; gain-stage deck with an ideal 1 uA PB sink); phase margin
  70.5 deg at tt, the other figures unchanged.

## Response to a tone that starts downward (bias, rect; resp bench)
- Failed: with IL = 8 nA and Ch_eff 0.62 pF, a tone of 1.5x the trip starting downward was
  flagged after 2.05 us at tt (limit 2 us); upward starts took 1.45 to 1.65 us (benches/resp.py).
- Cause: the diode is off for the first half cycle, the hold node droops, and the hold node's
  attack, 0.42*n*phit*Ch_eff/IL = 0.85 us, is slow against the budget.
- Fix: IL = 10.75 nA (3 units in series in each sink instead of 4): attack 0.63 us; the
  same downward start then flagged after 1.30 us in a single run at tt. The hold ripple grows
  by a third; Is/IL at fast falls to 0.050 and the slow replica level to 0.19 V.
- Failed again once the bias mirror's cascode (below) brought the gain stage's current down
  to its design value: the downward start flagged after 2.002 us at slow and 1.952 us at tt
  (benches/resp.py in a whole sign-off run). VD first crossed VTH at 1.3 us, on the tone's
  second crest, by too little for the comparator (its preamplifier settles in about 50 ns),
  and FLAG came only at the third crest: the figure jumps by a whole tone period.
- Fix: the gain stage's compensation cap from 0.43 pF (17u) to 0.34 pF (15u): loop crossing
  0.52 to 0.55 MHz, phase margin 63 to 66 deg, closed-loop -3 dB 1.03 to 1.09 MHz (above the
  plan's 0.5 to 1 MHz: more of the 1 MHz hold ripple reaches VD). The downward start then
  flagged at the second crest, 1.20 us at tt and 1.30 us at slow, in single runs; 0.38 pF
  (16u) still gave 1.90 us at slow.

## Slow settling of the rectified output after a tone starts (cpl, benches)
- Seen: after a tone starts, VD approaches its final value with a time constant of about
  4.3 us at tt: a 15 us settle left 1.4 mV at VD (0.3 mV of dV).
- Cause: the charge that lifts the hold node comes through Cc and pulls IN's mean down; it
  recovers through Rb (Rb*Cc = 3.4 us at tt).
- Fix (benches): trip runs settle for 30 us before they are read. The design keeps Rb*Cc for
  a flat 1 MHz response (R2).

## Rectified output below formula (1)
- Seen: the mean of VO_M - VO_R is 5.9% below (1) with the DC bench's n = 1.011 at tt
  (benches/rectifier.py: 18.72 mV against 19.9 mV at a 49.6 mV input peak). Not a failure
  of a limit; its cause (hold ripple, capacitive division of the tone onto the hold node, or
  the diode's charge) is not yet separated. The model will have to carry it.

## Bench failures met on the way
- A trim search that set TRIM bits by altering DC sources mid-transient stopped with
  'timestep too small' (5 of 8 mismatch samples at tt): the step has no breakpoint. The bench
  now pulls each pin up or down through 10 kOhm onto 50 fF and alters the resistors.
- At slow, some clocked windows stopped with 'timestep too small' at node avdd with gear at
  the default tolerance; such a run is repeated once with reltol = 1e-4 (the tool notes'
  remedy), and fails if it stops again.
- ngspice's SIN with a starting phase holds amp*sin(phase) from t = 0, not from its delay: a
  90-degree start stepped SENSE at t = 0 and the run never flagged. Tones that start later or
  at a phase are now a switched sine (a B-source in the bench, outside the macro).

## PB current at fast: drain-induced barrier lowering in the bias mirror (bias; ota_dc bench)
- Failed: at fast (85 C) the gain stage's gain error was +2.3% (limit 1%) and pair B's
  source-drain voltage 1.8 mV short of 4*phit + 50 mV (benches/ota_dc.sp); the block alone,
  with an ideal 1 uA into the PB diode, had met both.
- Cause: the 1 uA copy XN3 ran with its drain 0.7 V above the input diode's (0.09 V of VGS in
  deep weak inversion at fast): drain-induced barrier lowering raised its current by about
  40%, PB sat 45 mV lower, the gain stage's currents and fold voltages rose.
- Fix: a cascode diode on the input (XN0C) and its twin on the copy (XN3C), so the copy's drain
  sits at the diode's. At fast the gain error is then +0.54% and the headroom 27 mV.

## Coupling loss at fast (cpl; cpl_ac bench)
- Failed: with Cc = 5.05 pF the coupling lost 0.108 dB at 1 MHz at fast, 85 C (budget 0.1 dB;
  benches/cpl_ac.sp).
- Cause: besides the high-pass corner (87 kHz at fast), Cc divides against about 40 fF at IN
  (rhigh body, the diode's source, wiring): about 0.07 dB at every corner.
- Fix: Cc = 6.14 pF (64u x 64u): 0.084 dB at fast, 0.062 dB at tt.

## FLAG pulses at a rising clock edge at fast (cmp; design review R10)
- Failed: at fast FLAG changed state for about 1.6 ns at some rising CLK edges and then
  returned, high with VD far below VTH and low with VD far above, in the macro benches and in
  a comparator-only deck at the same settings (10 ns step limit, default reltol); not at tt
  or slow. The response bench had taken the first such pulse as the flag (0.40 us).
- Cause: the idle NAND SR latch, both inputs high, flipped within one solver step at the
  clock edge, and the next decision restored it about 1.6 ns later. R_N and S_N stayed high
  throughout, so there is no physical path; Q and QB carried only about 3 fF, so the step was
  accepted, and in the first cut the idle NAND's stack node floated near 1.1 V on subthreshold
  currents. The same deck shows no pulse with reltol 1e-4, with chgtol 1e-16 or with a 2 ns
  step limit, and 50 ps runs of ramps through VTH show one clean FLAG edge.
- Fix: the feedback input goes at the top of each NMOS stack, so the stack nodes rest at
  AVSS while the latch holds, and Q and QB each get a 25 fF cap_cmim, so a jump of the held
  state would move some 30 fC and the step is rejected. benches/cmp_pulse.sp (ramps through
  VTH both ways, 60 mV overdrive both ways, the macro benches' step and tolerance) counts 0
  pulses at tt, slow and fast, 3 at fast with the first cut. FLAG's delay after the rising
  edge grew by about 0.5 ns, to at most 7.6 ns at slow.

## Comparator preamplifier bias (cmp; design review R11)
- Failed: the preamplifier's tail was a long PMOS with its gate at AVSS: 0.6 to 1.6 uA over
  the corners, following AVDD, so its gain, settling and offset moved with corner and supply.
- Fix: the tail is a twin of the PB diode (w=2u l=4u), 0.97 to 1.04 uA at every corner and
  input level (comparator DC deck). The rhigh loads went from about 500 to about 690 kOhm so
  that the gain at fast (4.5 to 4.6) is no lower than before; it is 7.4 to 7.6 at tt and 9.8
  to 10.5 at slow. The output time constant rose from about 50 to about 60 ns. The offset with
  its real drivers stays within 0.01 to 0.09 mV (benches/cmp_ramp.sp).

## Bench runs that stop at a clock edge
- At fast, 0 C, 1.32 V one trip run's operating point needed source stepping after gmin
  stepping had failed; source stepping completed and the transient ran to its end, but the
  bench had taken the gmin warning as a failure. It now fails on a source stepping that
  fails, not on a gmin stepping that source stepping follows.
- Once the bias block lost its estimated wire loads, benches/cmp_ramp.sp stopped with
  'timestep too small' on the bias input node at a clock edge at tt, 0 C, 1.32 V, with gear at
  the default tolerance and at reltol 1e-4. The deck now gives the bias source's pin and wire
  20 fF and runs with the trapezoidal rule; benches/cmp_pulse.sp gets the same 20 fF.

## The supply-ripple shift read where the comparator looks (ripple bench, design review R14)
- Seen: the first cut read the shift on VO_M - VO_R, which has no path to AVDD in the schematic
  and moved by 3 to 4 uV (0.015 to 0.026% of its value at trip), so the row could not fail.
- Fix: benches/ripple.py reads |VD - VD quiet| peak over (VD at trip - VD quiet), edge spikes
  included, and prints the hold-node move beside it. On the schematic at tt: 4.9 mV over
  92.6 mV, 5.3%; the hold-node move was 2.8 uV.

## The half-step ladder offset does not centre the trimmed error (ladder; codes bench)
- Seen: every VTH tap was moved half a step up (half a string unit from the VTH(31)-VB stretch
  to the VR-VTH(0) stretch) to centre the trimmed trip on the 50 mV tone. The untrimmed trip
  at code 16 moved from 48.46 to 49.19 mV at tt (benches/sweep.py), as intended.
- Cause: the trim search keeps the highest code whose trip lies below the trimming tone,
  against the same taps that are used afterwards. A uniform shift of every tap moves the
  codes but not the search's result relative to the tone, so the trimmed trip still lies 0
  to 1 step below 50 mV at 27 C and 1.2 V.
- Fix: none in the ladder. Centring needs the search to compare against taps half a step
  below the ones used in operation (for example a half-step tap that only the trim logic
  selects while it searches). The offset is kept, because it puts the nominal 50 mV trip
  between two codes.

## The transistor search against the static-code sweep (codes bench, search_above)
- Failed (attempt 1, first cut): at tt the search kept code 16 while the static-code sweep put
  code 17's trip 0.09 mV below the 50 mV tone (search_above -0.09 mV).
- Cause: the tone sat within 0.06 of a step of code 17's trip. The sweep reads the trip from
  the interpolated margin VD - VTH at the rising clock edges, confirmed by FLAG only within
  3%; the search reads FLAG over 16 falling edges. The two agree to a few tenths of a
  millivolt of VD, which is a tenth of a step.
- Attempt 2: with the half-step ladder offset the 50 mV tone lies between two codes' trips:
  the search keeps 16, trip(16) = 49.19 mV and trip(17) = 50.63 mV, so search_below is 0.81 mV
  and search_above 0.63 mV at tt (benches/codes.py). The row is met. A tone within a tenth of a
  step of a trip can still be judged either way by the two methods.

## Phase margin lost to the drawn core's wiring (fb, ota; stab bench on the extracted core)
- Failed: on the extracted core the gain stage's loop had 56.2, 57.5 and 57.0 deg at tt, slow
  and fast (limit 60); its schematic, without wire loads, had 62.1 deg at tt (benches/stab.sp).
- Cause: the drawn wiring adds some 30 to 60 fF to FB, VDA, Y1, YD and the fold nodes. Added one
  at a time to the schematic at tt, FB's 55 fF cost 1.7 deg (a pole near 17 MHz against
  160 kOhm), YD's 0.7, VDA's 0.7, Y1's 0.65 and X2's 0.5 deg; coupling between nets the rest.
- Fix: a cap_cmim across R2 in fb, drawn beside the divider, so that the divider leads above a
  few MHz. 73 fF gave 64.9, 68.1 and 63.3 deg, but the response then failed (below), so it is
  24 fF (4u x 4u): 60.7, 62.3 and 60.7 deg at the same crossing (0.52 to 0.58 MHz). The margin
  at tt and fast is under 1 deg; the next cut of the core should shorten FB's route instead.

## The response to a downward tone start on the extracted core (fb, rect, cmp; resp bench)
- Failed: with the feed-forward cap at 73 fF a tone 50% above the trip that starts downward was
  flagged after 2.1 us at tt and slow (limit 2 us); 45 fF still gave 2.1 us at slow.
- Cause: three things took the margin. The feed-forward cap removes the closed loop's slight
  peaking near 1 MHz, which had lifted the hold ripple's crests at VD: at slow the second crest
  cleared VTH at a rising clock edge by 8.5 mV without it, 4.0 mV with 18 fF and 1.4 mV with
  30 fF. The comparator's preamplifier (690 kOhm on 73 fF, about 60 ns) lagged that steep crest
  by some 6 mV, so even 4 mV was not taken. And once drawn, the hold nodes carried 71 fF of
  wiring and 37 fF of n-well junction that the schematic did not, so Ch_eff grew from 0.62 to
  about 0.72 pF and the attack slowed.
- Fix: the hold caps from 19u to 17u x 17u (Ch_eff about 0.61 pF again), the feed-forward cap
  at 24 fF, and the preamplifier at 2 uA into 345 kOhm loads on 37 fF caps (same gain, about a
  quarter of the time constant). The downward start was then flagged after 1.25 us at slow
  and the worst phase after 1.4 us (benches/resp.py on the extracted core).

## The kit's well junction stalled transients (layout/core.py, benches)
- Failed: with the n-well junctions beside the extracted core written as the kit's ddnwpsub
  subcircuit, one trim search (tt, mismatch sample 2) stopped with 'timestep too small' in
  the junction's leakage diode at a clock edge, at the default tolerance, at reltol 1e-4 and
  with the trapezoidal rule.
- Cause: that diode has 500 kOhm in series and no capacitance of its own, so its inner node
  is stiff at picoampere currents.
- Fix: each junction is written as its capacitance at the node's quiet bias, from the kit's
  area, edge and corner figures for that junction (19 fF a DTMOS finger well, 75 and 80 fF for
  the pair wells). Its leakage, a few pA, is nothing against IL.

## Mismatch of the untrimmed trip (ota; trim bench, design review R12)
- Failed: trim_range picked codes 10 to 21 over 8 samples at each corner (sigma about 3.6
  codes). The gain stage alone gave 4.06 mV sigma of input-referred offset (benches/ota_dc.sp,
  tt, 30 samples).
- Cause: the fold sinks (6u x 4u, 1.49 uA, near weak inversion) had 3.8 times a pair
  device's gm, so their threshold mismatch referred about 4.3 mV to dV.
- Fix: each fold sink is three separate series units of 18u x 7.5u (405 um^2, W/L 0.8), at
  the same inversion level, so it stays saturated with the folds at 0.16 V; the folded-up
  current went from 0.53 to 0.29 uA, and the output sink has its own diode. 270 um^2 left the
  total too close to 2 codes. The gain stage's offset is 1.09, 1.08 and 1.10 mV sigma at tt,
  slow and fast (ota_dc, 30 samples, schematic with estimated wire loads). The trim search
  over 8 samples on that schematic gave sigma 2.42 codes at tt (mean 16.1) and 2.39 at fast
  (mean 16.4). Over 30 samples a corner on the drawn core's schematic (`make mismatch`) the
  sigma is 1.87, 1.88 and 1.90 codes at tt, slow and fast (doc/mismatch.md).
  The 8 samples a corner that CI runs on the extracted core spread less (codes 15 to 19,
  sample sigma under 1 code); the cause of that difference has not been looked into.

Contributors at tt, sigma of dV (one code is 0.97 mV). The estimate uses A_VT 3.9 mV um
(NMOS) and 2.2 mV um (PMOS) with gm ratios from the operating point; the group run is ota_dc
with 30 samples and mismatch on that group alone (a hold-node DC deck for the rectifier
parts).

| contributor | estimate (mV) | group run (mV) | codes |
|---|---|---|---|
| fold sinks (405 um^2, gm 3.3 gm_A) | 0.90 | 0.88 | 0.93 |
| both input pairs (4u x 4u) | 1.10 | 0.93 | 1.13 |
| PMOS mirror (0.29 uA, gm 0.44 gm_A) | 0.34 | 0.37 | 0.35 |
| cascodes | small | 0.10 | 0.10 |
| tails, bias branches, output | about 0 | 0.013 or less | about 0 |
| DTMOS pair | 0.62 or less | 0.46 | 0.47 to 0.64 |
| IL sinks | 0.55 | 0.59 | 0.6 |
| comparator | 0.33 (1.6 mV at VD over G) | about 0.16 (9 samples) | 0.17 to 0.34 |
| total | about 1.7 | | about 1.75 |

On the 8 tt samples the picked code follows the static dV-referred offset (tone off, same
seeds) with correlation 0.97, at 1.17 codes a millivolt. Over 30 seeds of the whole macro the
static offset is 1.58 mV sigma, about 1.9 codes. In the macro the gain stage's own offset is
1.64 mV sigma against 1.09 mV in ota_dc; the cause of that difference has not been found.
The input pairs are now the largest contributor.

## Larger input pairs slow the downward tone start (ota; resp bench)
- Failed: with 5u x 5u input pairs the downward start flagged after 2.05 us at slow (limit
  2 us), against 1.35 us with 4u x 4u; VD first crossed VTH at 1.65 us instead of 1.24 us.
  6u x 6u pairs cost about 3 deg of phase margin.
- Cause: more gate capacitance on the hold nodes and FB, and more drain capacitance on the
  fold nodes, slow VD by enough to miss a tone crest.
- Fix: the pairs stay 4u x 4u. A larger pair needs the compensation retuned first.

## A trim search that stalled on one mismatch sample (trimsearch; trim bench)
- Failed: with 5u x 5u pairs, one mismatch sample at tt stopped with 'timestep too small' on
  a ladder node after both retries (reltol 1e-4, then the trapezoidal rule).
- Cause: not found; the log shows singular-matrix warnings in the ladder string first.
- Fix: none. It did not recur on the final netlist, and the search has no further fallback.

## The ladder took most of every macro transient's time (ladder; CI time)
- Failed: the whole CI took 33.4 minutes on 8 cores against its 30-minute aim (237 CPU
  minutes), with the macro benches taking nearly all of it.
- Cause: ngspice's statistics on a 10 us run of the macro at tt showed 9.2 of 11 s in
  device evaluation, and removing the ladder from the deck cut a run from 9.6 s to 2.3 s.
  Its 122 rppd pieces (each an r3_cmc instance with its own nodes) cost about 5 s, its
  124-device transmission-gate tree about 2 s.
- Fix: the four stretches outside the taps (92 units) are one rppd piece each, and the
  selector is NMOS switches alone, since the taps (0.17 to 0.33 V) sit below a PMOS switch's
  threshold. A DC run of the string alone moved VTH(0)/VREF by +0.09% and VR/VREF by +0.06%
  from 27 to 85 C (the heads of a long piece do not track its body), against under 0.01% with
  units: under 0.03 mV of dV at code 16. The sweep at tt read the same trip (49.0 mV) and
  trim and codes the same code (16) and margins (0.436 mV above). The largest transient
  step went from 10 ns to 25 ns at 1 MHz: a settled margin moved 0.02 mV at VD.

## A confirming run too near the trip (sweep's find_trip; hf bench)
- Failed: with the three hf searches started from the model's prediction, hf at fast read
  1.479 dB at 50 MHz (1.025 dB in the CI run of bdf6eaf).
- Cause: a starting run 0.3% from the margin's zero crossing served as FLAG's confirmation.
  So near the threshold FLAG follows the comparator's offset: one flag at -0.16 mV of margin
  at 1 MHz, none at +0.29 mV at 50 MHz. The search then fell back to the middle of a 5% wide
  FLAG bracket, 1.3 mV below the crossing at 1 MHz and 1.5 mV above it at 50 MHz.
- Fix: a run confirms the estimate only if it lies 1.5 to 3% from it; otherwise a new run is
  made at 3%.
- The same fallback made the stretch row trip_trimmed_10pct miss at 55.26 mV (fast, 85 C,
  1.08 V) in the CI runs of d3b5454 and bdf6eaf: the run at 53.91 mV read +0.12 mV of margin
  and no flag, and the answer became the middle of 53.91 and 56.61 mV. With the fix the same
  point reads 53.87 mV (CI run of 1453bdd) and the stretch row is met.

## .noise ran no analysis under a .save of node voltages (noise bench)
- Failed: the comparator's first noise run stopped with "no data saved for Noise analysis;
  analysis not run".
- Cause: a `.save` of node voltages also filters out the noise vectors.
- Fix: the noise decks carry no `.save` (the macro deck's `.save v(flag)` is removed there).

## Noise of the trip amplitude (noise bench)
The trip amplitude's noise sigma is 354 to 470 uV at the SENSE source over the corners, 0.7 to
0.9% of 50 mV, estimated from .noise at the quiet operating point (ngspice has no periodic
noise analysis). The gain stage with the threshold string gives most of it (303 to 397 uV),
its power mostly between 100 kHz and 10 MHz around the closed loop's bandwidth; the hold
nodes give about sqrt(2nkT/Ch_eff), and the comparator's preamplifier 51 to 101 uV. A tone at
90% of the trip stays 10.7 to 12.9 sigma below it. The estimate leaves out the noise that the
crests mix down onto the hold node, the levels of VO_M and VD at the trip, and the latch.

## Blanking against VTH's settling (trim logic; Icarus bench)
With the behavioural FLAG of the logic bench (one clock of latency, VTH settling with the
design review's 0.25 us), the first sample of a window after an 8-code trial step sees the
decision taken 7 clocks after the change, when VTH is still 0.486 codes short of its target
against the half code where the tone lies. The search turns wrong above 0.2525 us, so BLANK
= 8 holds about 1% of margin at that time constant; 10 clocks would cover 0.32 us. The ladder
settles faster than that (within 0.5 mV 0.11 us after an 8-code step at tt with the earlier
selector), and the transistor search at tt picked the code that the static-code trips call
for (codes bench). The bench's FLAG carries a 3-code hold ripple at the 1 MHz tone, so a
window shorter than a tone period fails it (WINDOW = 8 gave 8 failures, 10 none).

## A production run clocked through the whole wait (production bench)
- Failed: with the comparator clocked from t = 0, one d_cosim run of the production step (the
  2048-clock wait and five bits, about 217 us) took about 30 minutes at tt, more than the
  whole CI's aim.
- Cause: every clock edge makes the comparator's latch regenerate, which costs the solver
  many small steps, although the logic ignores FLAG for the whole wait.
- Fix: the logic runs on its own copy of the clock from t = 0, and the macro's CLK pin starts
  20 clocks before the first window, as in the transistor trim search; a run then takes
  about 5 minutes at tt. Case B (a 1 us ramp of the core rail before start) still picks the
  same code as case A, so the wait covers the hold node's discharge on the transistors.

## The hold node after a fast rail ramp (one run outside the benches)
One transient at tt with a static code 16 and the comparator unclocked, 80 us, not part of
any bench: a 1 us ramp of SENSE from 0 V charges VO_M - VO_R to 0.91 V on average. It falls
by about 19 mV/us (IL over Ch_eff) and settles by about 60 us at 18.3 mV, while VD stays at
1.12 V until about 40 us. So a 256-clock wait (25.6 us) would end with the node still high,
and the 2048-clock wait (204.8 us) covers the discharge about 3.5 times over; the model's
upper bound at tt is 76.9 us (trim_wait). The production bench's case B picks the same code
as case A at every corner (CI run of 1453bdd).

## XSPICE instances cost time points (production bench)
With any event-driven instance in the deck, even one idle adc_bridge, ngspice takes smaller
steps after every breakpoint: a 15-clock window of the macro took 1471 time points against
756 with static pins. The production step keeps the macro's clock stopped through most of
the wait for that reason as well.

## Fold nodes set by a resistor (ota; ota_dc at the crossings, design review R25)
- Failed: with fast devices and slow passives (ff, 1.32 V, 85 C, wcs) pair B kept 8.3 mV above
  4*phit + 50 mV and the gain error reached +0.96% (doc/crossings.md at 1dc2baa, schematic).
- Cause: the fold nodes sat at a PB copy times a 300 kOhm rppd, which rises with wcs passives,
  while pair B's source (VR + Vsg) falls with fast devices.
- Fix: an NMOS diode (6u x 4u) in place of the rppd under the cascode bias diode, so the folds
  sit at an NMOS Vgs: 0.14 V at ff and 85 C, 0.21 V at tt, 0.25 V at ss and 0 C. At 8u x 4u (and
  10u x 2u) the folds fell to 0.105 to 0.127 V at ff and 85 C, the fold sinks left saturation
  and the gain error reached -1.2 to -1.8%; at 5u pair B kept 44 mV. ota_dc on the schematic
  at tt, slow, fast and the four crossings: headroom 51.9 to 115 mV, gain error -0.40 to
  +0.34%.

## Unequal tails at the low supply (ota; ota_dc at fast_hot_low)
- Failed: gain error -0.63% with ff devices at 1.08 V and 85 C, -0.5% once the new fold bias
  was in.
- Cause: pair A's source sits 0.16 to 0.32 V above pair B's, so its tail had that much less
  source-drain voltage and, with two equal 4u x 4u units in series, 0.57% less current.
- Fix: each tail a long 4.4u x 8u source unit under a wide, short 10u x 1u unit that cascodes
  it: -0.40% there.

## Lower fold nodes cost phase margin at fast (ota; stab, schematic)
- Failed: the new fold bias lost 1.5 to 2.3 deg of phase margin at ff.
- Cause: with the folds lower at ff the fold sinks, near the edge of saturation, load X1.
- Fix: the output stage from 1.19 to 1.58 uA (XPL 1u to 1.4u, XM2 5u to 6u to keep its current
  density and the systematic offset). Each 0.2u of XPL costs about 0.28 uA and buys 0.6 to
  1.1 deg; widening the output device with its current lowered the loop crossing like a larger
  compensation cap, and a wider output sink lost margin.

## The core eight times its planned area (layout/core.py, design review R31)
- Failed: the first drawn core was 77684 um^2 (429.4 x 180.8 um) against the plan's
  120 x 80 um, and its FB, YD, Y1 and VDA carried 61, 34, 38 and 43 fF of wiring.
- Cause: the feedback divider's 384 um rppd units and the cascode bias resistor were drawn
  straight, and the input diode, its 1 uA copy and the IL sinks each stood in one row of up to
  417 um.
- Fix: each divider unit drawn as six 64 um pieces side by side (R1 in the middle, a dummy
  piece at each side), the cascode bias resistor gone with the tracking fold bias, the 62
  mirror fingers in seven rows under the hold and decoupling caps (XN0 and XN3 pieces swapping
  sides from row to row), the fold sinks in two rows, and neighbouring rows sharing their track
  channels and substrate-tie strips: 21865 um^2 (137.6 x 158.8 um), FB 19.6 fF, YD 10.5, Y1
  14.2, VDA 10.1, VO_M and VO_R 34.9 and 34.8 fF (signoff run signoff/core.toml and its
  extraction). The IL sinks stay interleaved A B A B A B with dummies, but no longer between
  halves of the input diode: in that row they would have made it wider than the gain stage.
- Met on the way: a divider AVSS strap in third metal touched the compensation cap's VDA via
  stack (LVS short; the divider's AVSS now runs to the tie ring in second metal); an rppd head
  too near a longer neighbour's salicide block (Sal.d; every piece is now 64 um); PMOS rows with
  devices over 20 um from an n-well tie (LU.a; ties added mid-row); a VD track that stopped
  short of the feed-forward cap's via stack, and an AVDD bar short of the bottom row's via
  (LVS, floating nets).

## Macro transients that stop at a clock edge (all macro benches, design review R30)
- Failed: "Timestep too small ... trouble with node xdut.xk.vom" in some macro runs; without
  the benches' retries, 5 of 30 trim searches at tt (schematic core, gear) stopped, at rising
  or falling CLK edges or once in a quiet step.
- Cause: not the hold node. One Newton solve runs away: the clock buffer overshoots, TAIL and
  R_N leave the rails, the StrongARM latch reaches kilovolts, and the PSP junction and gate
  currents overflow to NaN (read from a build of the kit's PSP Verilog-A with warnings added,
  compiled with openvaf). ngspice then starts every smaller step from the failed iterate, and
  the compiled PSP has no voltage limiting, so all 13 step cuts fail. The node that the
  message names is the matrix's first node (the well junctions' instance comes first in every
  deck), not a place.
- Tried: a reset NMOS on TAIL (1 of 30 still stopped, and 8 samples picked a code one lower);
  a clock with a corner every 0.1 ns through its edges (one sample stopped in the reset phase);
  reltol 1e-4 with the trapezoidal rule as the default (3 of 30 stopped, each search about 27%
  slower, codes moved by one in 7 samples).
- Fix: none in the netlist or the tolerances. The retries stay: a retry takes another
  trajectory and finishes most runs that stopped; a run that stops on every retry
  fails its bench and is listed with this cause. The trim decision moves by one code with the
  solver settings in some samples, which is inside the trim step.

## A mismatch sample drawn apart in the production step (production bench, make mismatch)
- Failed: on tt samples 9 and 6 (trim search codes 12 and 13, untrimmed trips 53.37 and
  52.45 mV) the trim logic kept code 16, and the trip after trim equalled the trip before.
- Cause: ngspice draws a sample's mismatch in the order of the devices in the deck. The
  production step's decks placed the trim pins' drivers (standard-cell buffers) before the
  macro, so with the same seed its transistors drew other values than in the static-code
  runs that measured the trips. One sg13_lv_nmos read 10.46 uA alone or before a second
  pair, and 9.91 uA after it (seed 9).
- Fix: every deck places the macro before the trim pins' drivers (benches/howrip_tb.py).
  Nominal runs do not change.

## The drawn string doubles every macro transient (ladder extracted in the macro benches)
- Failed: with the ladder's extraction in signoff/howrip.toml, one sweep run at tt took 56 s
  against 26 to 32 s with the schematic string, so CI would run near an hour. On the extracted
  macro the current bench's one run took 125.7 s.
- Cause: the extraction gives each rppd piece's body its own node, coupled by a few fF to
  AVSS, VB and the taps and tied to ground through 1e15 Ohm (37 such nodes in the string, 75
  in the macro). Taking those nodes out of a copy of the run's netlist, or tying them through
  1e9 Ohm, brought the run back to 26 to 33 s. The string's 950 coupling caps and 72
  transistors are not the cost.
- Fix: the macro benches' decks (benches/howrip_tb.py) set `.option rshunt=1e12`, 1 TOhm from
  every node to ground: the current bench's run on the extracted macro took 31.9 s with it
  (34.3 s with the 75 body nodes tied through 1e9 Ohm in a copy). 1 TOhm takes about 0.3 pA
  from a hold node that IL discharges with 10.75 nA.
- Failed next: with rshunt in the configuration's options, the DTMOS DC bench read n = 0.989
  instead of 1.011 at tt (its diode currents are some 30 pA, and each node's 0.3 pA leaked
  into them), and rectifier_law fell to -10.19% against its -10% limit. rshunt now stands only
  in the macro benches' decks; the DC bench runs without it and reads 1.011 again.

## Coupling loss on the drawn coupler (cpl; cpl_ac, macro_ac)
- Found: the extracted coupler loses 0.0946 dB at 1 MHz at fast against the 0.1 dB limit
  (0.0863 dB with the schematic's estimates). The cap's top-plate edge puts about 10 fF on
  IN, against the 6 fF estimated.
- Failed: on the extracted macro (benches/macro_ac.sp, IN_M over the source) the 64 x 64 um
  coupler lost 0.1145 dB at fast. IN_M carried 31.2 fF of wiring against 24.6 fF for the core
  and the coupler apart: the macro's fourth-metal route, 2.9 fF to IN_R across the 1 um
  between the two couplers' top plates (their TopMetal1 edges face each other), and 2.3 fF to
  AVDD, whose inner ring ran 1.2 to 1.5 um from the plate's edges (read from the totals, not
  traced shape by shape).
- Fix: the plate grew to 64 x 76 um along the couplers' column (the core's height was there
  to fill; the macro kept its width), 4 um between the couplers (IN_M to IN_R 1.7 fF), and
  2 um more margin on the left and 1.5 um more on top between the AVDD ring and the main
  plate: 0.0938 dB at fast on the extracted macro, 0.078 dB on the coupler alone.

## Clock coupling on the latch outputs (cmp; cmp_ramp on the extracted comparator)
- Failed: the first drawing's offset was +1.75 mV at tt and +0.63 mV at slow, and at fast
  FLAG never rose.
- Cause: O1 and O2 crossed the axis of the mirrored halves, and the crossing left O1 with
  0.06 to 0.1 fF more coupling to CLKB than O2. Deleting only the CLKB to O1 and O2 caps from
  the extracted netlist brought fast to +0.41 mV. The latch reads about 23 mV of offset at
  fast for each fF of unequal clock coupling.
- Fix: O1 and O2 swap lanes centred on the axis, and the resets take CLKB on a track in each
  half (about 0.001 fF apart). Every wiring track is drawn as long as its mirror image, and
  PB keeps off INP and PN. The macro's CLK wiring must stay off the comparator's interior.

## CI over its aim with the macro extracted (CI time)
- Failed: with every macro bench on the extracted macro, clean-clone CI took 30.3 and 30.8
  minutes (runs of 44506ef and 5e62d76). The production step began after every locked row's
  bench, at 19 to 21 minutes, and its power-up case (2048 clocks: 391 s alone at tt, 463 s
  under CI's load) then waited up to three minutes for a machine slot.
- Cause: the macro transients' CPU time (198 and 215 CPU minutes on 8 cores) left the production
  step no room at the end. Letting its runs start without a slot (run of c31fe1d) only made
  them share the cores: they took 11.8 minutes and CI 30.3.
- Fix: ngspice's KLU solver in the macro transients (about 10% faster; hf's figures moved by
  up to 0.006 dB and model_agreement by 0.001%, the others not at all), and the production
  step's runs take the next free slot before the other benches' (benches/howrip_tb.py,
  first()); its rows already came first among the project's own in the run of 5e62d76:
  24.3 minutes in the clean-clone run of b0d5e19 (doc/ci-time.md).

## The rectifier law's error at fast (rect, bias, cpl; rectifier bench, design review R48)
- Failed: rectifier_law reads -9.78% at fast on the extracted macro (`signoff sim
  signoff/howrip.toml rectifier --corner fast` at commit 2950b30), 0.22% inside its 10% limit,
  and -8.37% at tt in the same kind of run. The worst amplitude is 25 mV, where the measured
  4.235 mV stands against 4.694 mV from (1) with the DC bench's n = 1.0145. The figures below
  are for that amplitude at fast. Each comes from one factor removed at a time, first from a
  copy of that run's extracted deck, then from decks around the schematics of spice/rect.spice,
  spice/bias.spice and spice/cpl.spice with 128 fF of estimated gate, wiring and well loads on
  each hold node, which read -8.09% as they stand.
- Cause: the input tone reaches the hold node directly. The DTMOS's source-to-well junction
  and gate overlap put 11.7 fF between IN and OUT against 0.535 pF on OUT (both from the
  diode's small-signal admittances at the quiet point, schematic), so about 2.2% of the tone
  rides on VO in phase and the diode sees a smaller swing. The parts, in the order taken out:
  - The drawn IN_M wiring beside VO_M, 5.5 fF in the extraction, makes -1.95%. A copy of the
    extracted netlist without that one capacitor reads -7.84%.
  - The extracted macro's other loads, against the schematic blocks' estimates, make +0.25%.
  - The sinks' finite output resistance, with VO_M standing higher than VO_R, makes -0.54%.
    Ideal equal sinks at the bias block's IL read -7.55%.
  - The coupler, with its harmonics and loading on IN_M, makes -0.28%. An ideal source on IN_M
    reads -7.27%. Vp is read at IN_M, so the coupler's 0.094 dB loss is already out of it.
  - The hold node at 1 MHz makes -5.12%. With 30 pF more on each hold node, settled for
    800 us, the deck reads -2.15%. An exponential diode with the DC bench's n and Is and the
    same 0.535 pF splits this part into the in-phase feedthrough of the 11.7 fF, -4.13%, and
    the discharge by IL + Is between crests, -1.23%, of which Is (Is/IL = 0.053) makes 0.15%.
  - The diode's slope factor at the tone's currents makes -2.26%. On the schematic diode alone
    n rises from 1.014 at 1.6 nA (the DC bench's 40 mV point) to 1.023 at IL and to 1.033 and
    1.040 at the 20 and 28 nA of the 25 mV tone's crest. Formula (1) meets the large-cap run's
    4.692 mV with n = 1.036. The rise was not split between moderate inversion and series
    resistance.
  - The measurement makes +0.11% (the exponential diode with 30 pF, read with the bench's
    25 ns step and 3 us window). A 2.5 ns step, or a 60 us settle with a 10 us window, moved
    the schematic deck's figure by 0.02% or less.

  These sum to -9.79%. phit enters the bench and meas.rectifier alike at 85 C, and the
  extracted macro without a tone reads VO_M - VO_R = -0.02 uV, so neither the temperature nor
  the replica adds a part. At tt the schematic deck reads -6.93% and its large-cap run -1.60%
  (-8.09% and -2.15% at fast), so the feedthrough and the discharge make most of the error at
  every corner. On the extracted leaf corechan the crossings read -9.78% at fast_hot_low
  and -8.42% at ff_wcs, where the wcs cap loads the hold node more (`signoff sim
  crossings/crossings.toml rectifier` at each).
- Fix: none in the circuit yet. Recommended for the next layout: route IN_M away from VO_M,
  which takes back up to 1.95% and costs no response time. A larger hold cap shrinks both
  hold-node parts (0.7 pF more on each hold node read -4.91% on the schematic deck), but it
  slows the attack that response_downward_start depends on, so it is not proposed.

## The I/O coupler's capacitance and division (cpl_io; cpl_io_ac)
- Failed: eleven units making the core coupler's 7.3 pF did not fit the footprint that the I/O
  leaf leaves its coupler (77.3 x 77.2 um with Rb, the clamp, the dummies and the tie ring),
  and with eleven equal units alone io_ratio read -0.97% at tt and -1.27% at fast (limit 1%),
  on the extracted coupler.
- Cause: bottom plates wider than 5 um keep 0.6 um apart (M5.f), which puts 1.8 um between
  units wherever a SIG plate meets an AVSS plate, and the kit's cap cell lets its TopMetal1
  overhang the MIM from 4.92 um wide up. On IN, the rectifier's 23 fF, 15 fF of drawn wiring to
  AVSS and the loss through Rb and the diode at 1 MHz lower k by about 1%.
- Fix: strips 4.91 x 70 um (Cc + Cs 5.74 pF, still above 8 Ch_eff), with Rb beside them under
  the right dummy's plate, and a 32 fF cap_cmim from IN to SIG that lifts k by 1%: io_ratio
  +0.02, +0.16 and -0.29% at tt, slow and fast (`signoff run signoff/cpl_io.toml`, extracted).

## The clamp's diode model stalled the I/O rail's power-down (cpl_io; power_up_io)
- Failed: with the kit's dantenna (n+ to the substrate) as IN's clamp, the power-down run on
  the schematic howrip at tt stopped twice with 'timestep too small' at the diode and finished
  only with the trapezoidal rule; on the extracted howrip it ran 18 minutes without finishing,
  and the coupler's own step bench did not finish at fast in 12 minutes.
- Cause: the diode's model (darea and dperim in the kit's diodes.lib) carries a 0.7 us transit
  time, so the forward-biased clamp stores charge that the solver resolves in ever smaller
  steps; the model's own header says that it was fitted in reverse.
- Fix: a thick-oxide NMOS (sg13_hv_nmos 2u/0.45u, gate and far side on AVSS) clamps IN through
  its channel and junction with no stored charge. The power-down run on the extracted howrip
  finishes in about 3.5 minutes at tt with IN down to -0.54 V, and the clamp leaks 15 pA at
  fast, 85 C (VB's current with and without it, schematic).

## The power-up bench's clocked windows (power_up_io)
- Failed: with the comparators clocked from 2 us before the I/O rail's step to 30 us after it,
  the power-up run took 4.3 minutes on the schematic howrip at tt, which priced the row's six
  runs at more than 26 CPU-minutes a CI run before extraction.
- Cause: the latches' decisions take about 50 time points a clock, so the 370 clocked periods
  made over 80% of the run's time points; the 1 MHz tone and the quiet stretches ran at
  100 ns steps.
- Fix: FLAG is judged from 0.5 us before the step to 10 us after it (IN is back within 0.21 V
  of VB by then at slow, from its 0.9 V step) and FLAGIO from 197 to 200 us after it; the tone on SENSE stops after
  FLAG's window. With FLAG's window to 12 us and FLAGIO's from 195 us, each run took 3.3
  minutes on the extracted howrip in a whole sign-off run, and the bench was still CI's
  largest I/O bench (doc/ci-time.md).

## Leaf pins renamed before the wiring checks (howrip layout)
- Failed: the first drawing of the I/O leaf stopped with 'TRIMIO4 meets TRIM4'.
- Cause: the I/O leaf's pin names were applied before the spacing check, so a pin looked like
  another net than its own wire.
- Fix: the checks use the drawn net's name, and the leaf's pin name is applied only when the
  pin is recorded.

## Unequal windows in the crosstalk bench (crosstalk)
- Failed: with a 3 us window in the quiet run and 10 us in the run with the other input's
  tone, to save clocked steps, the I/O channel's shift at fast read 0.10 code steps against
  0.021 with 10 us in both (`signoff sim signoff/howrip.toml crosstalk --corner fast`).
- Cause: with no tone on the other input the largest margin over 10 us stands some 0.4 mV
  above the largest over the first 3 us (read from the two runs' shifts), so the window's
  length, not the other channel, made most of the figure.
- Fix: both runs keep the same 10 us window, a whole period of the 100 kHz beat.

## A rail falling soon after a fast rise (cpl, cpl_io; no bench)
- Failed: in transient runs of the extracted leaves corechan and iochan at fast, which no bench
  repeats, a rail that fell soon after a fast rise put more than the kit's 1.65 V VGS rating
  across the main DTMOS diode, on both channels.
- Cause: the rise charges the main hold node through the diode, and only IL discharges it,
  over tens of microseconds. A fall before then pulls IN below ground while the hold node is
  still high.
- Fix: none in the circuit. The datasheet (Known behaviour) and the pin table ask that the
  rail stay up until the hold node has discharged, and the I/O power-up rows are stated for
  the 1 us edges that they are judged with.
