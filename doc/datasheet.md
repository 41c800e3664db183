# howrip supply-ripple detector

howrip is a supply-ripple detector macro for the 1.2 V digital core rail of a low-power
microcontroller on IHP SG13G2. FLAG is asserted while the peak AC ripple on the rail
(SENSE) is above a trimmed threshold of 50 mV, so that firmware can slow the clock before a
brown-out reaches the DC level. The rail's DC level is blocked, so a slow supply change
does not move the threshold.

The ripple is AC-coupled onto a DTMOS diode (sg13_lv_pmos with its gate, drain and n-well
tied together, slope factor n close to 1) that rectifies it in weak inversion onto a hold
capacitor loaded by a current IL. A matched replica with the same IL and no input gives the
diode's quiescent drop, and subtracting it leaves

    dV = VO_M - VO_R = n*phit * ln I0(Vp/(n*phit))

for a tone of peak Vp, whatever IL/Is (Cardoso, de Carli, Galup-Montoro, Schneider,
"Analysis of the rectifier circuit valid down to its low-voltage limit", IEEE TCAS-I, 2011).
A difference-gain stage makes VD = G*(VR + dV) with G = 5, and a clocked comparator
compares VD with one of 32 taps of a resistor string fed from VREF, chosen by TRIM4..0. The
taps step by about 1 mV of dV (about 1.5 mV of tone near 50 mV).

![trip against code](trip-code.png)

## Pins

| pin | direction | place | description |
|---|---|---|---|
| AVDD | supply | inner ring, TopMetal2, 2 um wide, 4.6 um inside the edge | 1.08 to 1.32 V |
| AVSS | supply | outer ring, TopMetal2, 2 um wide, 0.6 um inside the edge | ground |
| SENSE | input | left edge, y = 127.04, Metal5, 2 um wide | the monitored core rail, 1.08 to 1.32 V DC plus its ripple |
| IBIAS | input | bottom edge, x = 233.43, Metal4, 0.4 um wide | bias current, 1 uA into the pin |
| VREF | input | bottom edge, x = 243.43, Metal4, 0.4 um wide | reference, 0.6 V, about 4 uA |
| CLK | input | right edge, y = 106.44, Metal2, 0.3 um wide | comparator clock, 10 MHz, AVDD level |
| TRIM4..TRIM0 | input | right edge, y = 157.67, 156.47, 155.27, 154.07 and 148.37, Metal2, 0.3 um wide | trim code, TRIM4 the MSB, static during operation |
| FLAG | output | right edge, y = 77.34, Metal2, 0.3 um wide | the comparator's decision: high for each clock cycle in which the rectified ripple's crest is above the threshold, so near the trip it pulses at the ripple's frequency (see Reading FLAG); it changes a few ns after a rising CLK edge and holds for the cycle, so it is sampled on the falling edge |

Places are the pins' centres in um from the cell's lower-left corner (283.4 x 174.38 um), as
layout/howrip.py writes them into the delivered GDS and its LEF abstract (build/layout/howrip.lef,
`make layout`). The abstract obstructs every metal over the couplers, the core and the string:
route the chip's wires around the cell.

The trim search is a separate logic block, howrip_trim (rtl/howrip_trim.sv, sg13g2_stdcell),
with the ports below. It drives TRIM4..0 and reads FLAG.

| port | direction | description |
|---|---|---|
| clk | input | the 10 MHz clock that also drives CLK |
| rst_n | input | asynchronous reset, active low; trim goes to 16 and done to 0 |
| start | input | a rising edge starts a search |
| flag | input | FLAG |
| trim[4:0] | output | the trim code |
| done | output | high once the search has ended, until the next start |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| AVDD | 1.08 | 1.2 | 1.32 | V |
| temperature | 0 | 27 | 85 | C |
| SENSE, DC | 1.08 | 1.2 | 1.32 | V |
| SENSE source impedance | | 50 | | Ohm |
| IBIAS | | 1 | | uA |
| VREF | | 0.6 | | V |
| CLK frequency | | 10 | | MHz |

## Electrical characteristics

The figures come from the project's sign-off run. Each says whether it was simulated with
the core's extracted layout (the other blocks as schematics) or with schematics only, or
comes from the model, whose parameters are taken from block simulations at the same corner.
The corners are tt (1.2 V, 27 C), slow (ss devices, wcs passives, 1.08 V, 0 C) and fast (ff
devices, bcs passives, 1.32 V, 85 C).

<!-- characteristics: written by scripts/datasheet.py -->

| parameter | conditions | min | typ | max | unit | from |
|---|---|---|---|---|---|---|
| Trip amplitude, untrimmed (code 16) | 1 MHz tone, at each corner's supply and temperature | 47.9 | 49.28 | 52.16 | mV | extracted macro |
| Trip amplitude, trimmed | 1 MHz; trimmed at 27 C and 1.2 V; 0 to 85 C, 1.08 to 1.32 V | 46.37 |  | 53.89 | mV | extracted macro |
| Trip error before trim (code 16) | 1 MHz, 27 C, 1.2 V, production step | -2.97 | -1.44 | -0.282 | % | extracted macro |
| Trip error after trim | 1 MHz, 27 C, 1.2 V, production step | -2.97 | -1.44 | -0.282 | % | extracted macro |
| Trim code for a 50 mV tone | 27 C, 1.2 V, 8 mismatch samples a corner | 14 |  | 20 |  | extracted macro |
| 50 MHz trip over 1 MHz trip | code 16 | 0.6943 | 0.7947 | 1.095 | dB | extracted macro; cpl alone |
| 100 MHz trip over 1 MHz trip | code 16 | 0.6784 | 0.792 | 1.065 | dB | extracted macro; cpl alone |
| Response time | 1 MHz tone at 1.5x its trip, trimmed code, worst start and clock phase | 1.35 | 1.35 | 1.4 | us | extracted macro |
| Response time, tone starting downward | as above, tone start phase 180 deg | 1.25 | 1.25 | 1.25 | us | extracted macro |
| Supply ripple: output shift | 60 mV p-p 1 MHz square on AVDD, SENSE quiet, code 2 | 3.688 | 4.704 | 6.138 | % | extracted macro |
| Supply ripple: flags | as above | 0 | 0 | 0 |  | extracted macro |
| Trip noise (sigma) | 1 MHz, code 16, at SENSE | 344.5 | 385.5 | 453.6 | uV | model, parameters from the extracted macro |
| False flags per hour | tone at 90% of the trip, 10 MHz decisions | 6.56e-30 | 7.7e-24 | 4.54e-19 |  | model, parameters from the extracted macro |
| Supply current, AVDD + VREF + IBIAS | 10 MHz clock, ladder included | 15.07 | 15.07 | 15.07 | uA | extracted macro |
| Model against transistors | 1 MHz trip at code 16 | 0.767 | 2.13 | 2.13 | % | model, parameters from the extracted macro |
| Trim wait over hold discharge | after a fast ramp of the core rail | 125.1 | 132.2 | 144.3 | us | model, parameters from the extracted macro |
| Gain stage phase margin | loop broken between VDA and VD | 64.16 | 64.9 | 66.12 | deg | extracted macro; cmp alone |
| Comparator input offset | typical process, 1.08 and 1.32 V, 0 and 85 C | 0.03037 |  | 0.1043 | mV | extracted cmp, ladder |

Figures from the clean-clone CI run of commit b0d5e19. Min and max are taken over the corners tt, slow and fast (and over the supply and temperature points or mismatch samples of the row); typ is tt at 1.2 V and 27 C where the row has that point.

<!-- end of characteristics -->

The macro is 49419 um^2 (283.4 x 174.38 um inside its boundary, the supply rings included):
the core (both rectifiers, the bias mirror and the gain stage) 21865 um^2, each coupler 5714
um^2, the resistor string with its selector 2430 um^2 and the comparator 1683 um^2. The
delivered cell and every block have no DRC error and LVS matched (doc/layout.md). The figures
above are from benches on the extracted macro (its blocks, their wiring and the wires between
them), except where the last column names a block alone.

## Trimming

Each part is trimmed once, at 27 C and 1.2 V:

1. Hold rst_n low, then release it; trim is 16.
2. Apply a 50 mV-peak 1 MHz tone on SENSE through at most 50 Ohm, on its DC level.
3. Raise start. The logic ignores FLAG for 2048 clocks, then decides the five bits from the
   MSB: it sets the bit, waits 8 clocks, and keeps the bit if FLAG is high at any falling
   CLK edge of the next 16. done rises 2168 clocks (216.8 us) after start.
4. Store trim[4:0] and drive TRIM4..0 with it in operation.

The search picks the highest code whose trip lies below the tone, so the trimmed trip lies 0
to 1 step (about 1.5 mV) below 50 mV at the trimming conditions. The table gives the
production step of the sign-off run, where the logic ran in Icarus (through ngspice's
d_cosim) against the extracted macro; the trips were then measured
with a static code at 27 C and 1.2 V. In that bench the logic's clock runs from the start,
while the macro's CLK pin starts 20 clocks before the first window (the logic ignores FLAG
until then), which shortens the simulation. The first code is from a run that starts from
the DC operating point, where no discharge is pending, with the logic built with a 256-clock
wait; the second is from a run that starts with a 1 us ramp of the core rail from 0 V, start
raised right after it, with the logic's own 2048-clock wait.

<!-- production: written by scripts/datasheet.py -->

| corner | code picked | code after a fast rail ramp | trip before trim (mV) | error before trim | trip after trim (mV) | error after trim |
|---|---|---|---|---|---|---|
| tt | 16 | 16 | 49.28 | -1.44% | 49.28 | -1.44% |
| slow | 16 | 16 | 49.86 | -0.28% | 49.86 | -0.28% |
| fast | 16 | 16 | 48.51 | -2.97% | 48.51 | -2.97% |

<!-- end of production -->

Mismatch moves the untrimmed trip of each part around the nominal figures above. The spread
over 30 fixed-seed samples a corner at the corner's supply and temperature, and the
production step on the two typical samples whose codes lie furthest from 16, are:

<!-- mismatch: written by scripts/mismatch.py -->

| corner | samples | mean (mV) | sigma (mV) | lowest (mV) | highest (mV) | mean error | sigma | lowest error | highest error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 30 | 49.27 | 2.10 | 46.03 | 53.37 | -1.47% | 4.20% | -7.94% | +6.74% |
| slow | 30 | 47.86 | 2.04 | 44.72 | 51.79 | -4.29% | 4.09% | -10.56% | +3.58% |
| fast | 30 | 52.34 | 2.28 | 46.98 | 57.04 | +4.68% | 4.56% | -6.04% | +14.08% |

From `make mismatch` at commit 7c0c7c8 (doc/mismatch.md), 30 samples a corner, extracted core. The production step on the two tt samples whose codes lie furthest from 16, at commit 077c698:

| sample | code from the search | code picked by the trim logic | code after a fast rail ramp | trip before trim (mV) | error before trim | trip after trim (mV) | error after trim |
|---|---|---|---|---|---|---|---|
| 9 | 12 | 12 | 12 | 53.37 | +6.74% | 49.78 | -0.45% |
| 6 | 13 | 13 | 13 | 52.45 | +4.91% | 48.20 | -3.60% |

<!-- end of mismatch -->

## Frequency response

The hold ripple that passes the gain stage adds to the rectified level, and the comparator
trips on its peaks. The ripple grows as the frequency falls, so the trip is lower at 1 MHz
than at 50 MHz and above, where the ripple is filtered out, and lower still near 100 kHz
(about 31 mV at tt). Below about 30 kHz the coupling network's high-pass corner raises the
trip steeply (about 170 mV at 10 kHz at tt). The curve is from the model (doc/records.md).

![trip against frequency](trip-frequency.png)

## Response

A 1 MHz tone 50% above the trip is flagged within 1.4 us at every corner, for the worst
tone start and clock phase. The hold node charges at the tone's
crests, so a tone that starts on a falling half-cycle is flagged half a period later.

![response](response.png)

## Reading FLAG

The comparator decides at every rising CLK edge, and the rectified level at VD carries the
hold node's ripple at the tone's frequency. FLAG is therefore high for the clock cycles in
which the crest of that ripple is above the threshold, and low between crests, until the
tone is far enough above the trip for the troughs to clear the threshold too.

| tone at SENSE, 1 MHz | FLAG |
|---|---|
| settled, 2.5 to 3% above the trip | one pulse of 200 to 300 ns (2 or 3 clocks) a tone period |
| settled, 15 to 25% above the trip | high throughout at tt and slow; 500 ns pulses a period at fast (15% above) |
| starting at 1.5 times the trip | one or two pulses of 100 to 800 ns at the first crests, then high from 1.5 to 2.6 us after the start |

The figures are read from the FLAG waveforms of the sweep and resp benches (benches/sweep.py,
benches/resp.py) in the clean-clone CI run of commit d069a9f, extracted core, at tt, slow and
fast. Firmware should therefore not poll FLAG as a level. It should either count a rising
edge of FLAG, sampled on the falling CLK edge, as an event, or set a sticky bit in its own
logic on any sampled high and clear it when it has acted. The trim logic reads FLAG the
second way: a bit is kept if FLAG is high at any falling edge of a 16-clock window.

## Known behaviour

- FLAG is undefined until the first rising CLK edge, because the comparator's output latch
  powers up either way. It is valid from the second rising edge.
- A fast step of the core rail reaches the rectifier through the coupling capacitor and
  reads as ripple.
- After a fast power-up ramp of the core rail the main hold node is charged high and
  discharges at IL/Ch_eff, so FLAG stays high for tens of microseconds (at most 64 to 84 us
  over the corners by the model). The trim logic's 2048-clock wait covers it.
- A fall of the core rail soon after a fast rise finds the main hold node still charged, and
  can put more than the kit's 1.65 V VGS rating across the main DTMOS diode. The rail should
  stay up until the hold node has discharged.
- Trimmed at 27 C, the trip moves with temperature through phit at a fixed threshold: the
  model gives -4.3% at 0 C and +9.5% at 85 C at tt (doc/records.md); supply moves it by
  0.6% at most.
- Noise is an estimate from .noise at the quiet operating point: ngspice has no periodic
  noise analysis.

## Layout

![macro layout](macro-layout.png)

The delivered cell howrip, pictured from its GDS (`make plot`), with its blocks named: the
couplers on the left, the core in the middle, the string above the comparator on the right,
the AVSS and AVDD rings around them (doc/layout.md).
