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

| pin | direction | description |
|---|---|---|
| AVDD | supply | 1.08 to 1.32 V |
| AVSS | supply | ground |
| SENSE | input | the monitored core rail, 1.08 to 1.32 V DC plus its ripple |
| IBIAS | input | bias current, 1 uA into the pin |
| VREF | input | reference, 0.6 V, about 4 uA |
| CLK | input | comparator clock, 10 MHz, AVDD level |
| TRIM4..TRIM0 | input | trim code, TRIM4 the MSB, static during operation |
| FLAG | output | high while the ripple's peak is above the trip; it changes a few ns after a rising CLK edge and holds for the cycle, so it is sampled on the falling edge |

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
<!-- end of characteristics -->

The core (both rectifiers, the bias mirror and the gain stage) is 77684 um^2 (429.4 x
180.8 um inside its substrate tie ring), with no DRC error and LVS matched
(doc/core-layout.md). The coupling capacitors, the resistor string and the comparator are
not drawn yet.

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
d_cosim) against the transistor macro with its extracted core; the trips were then measured
with a static code at 27 C and 1.2 V. In that bench the logic's clock runs from the start,
while the macro's CLK pin starts 20 clocks before the first window (the logic ignores FLAG
until then), which shortens the simulation. The second code is from a run that starts with
a 1 us ramp of the core rail from 0 V, start raised right after it.

<!-- production: written by scripts/datasheet.py -->
<!-- end of production -->

## Frequency response

The trip rises with the tone's frequency, because at 1 MHz the hold ripple that passes the
gain stage adds to the rectified level and the comparator trips on its peaks; at 50 MHz and
above the ripple is filtered out. Below about 100 kHz the coupling network's high-pass corner
raises the trip steeply. The curve is from the model (doc/records.md).

![trip against frequency](trip-frequency.png)

## Response

A 1 MHz tone 50% above the trip is flagged within 1.5 us. The hold node charges at the tone's
crests, so a tone that starts on a falling half-cycle is flagged half a period later.

![response](response.png)

## Known behaviour

- FLAG is undefined until the first rising CLK edge, because the comparator's output latch
  powers up either way. It is valid from the second rising edge.
- A fast step of the core rail reaches the rectifier through the coupling capacitor and
  reads as ripple.
- After a fast power-up ramp of the core rail the main hold node is charged high and
  discharges at IL/Ch_eff, so FLAG stays high for tens of microseconds (the model's upper
  bound is given above as the trim wait's margin). The trim logic's 2048-clock wait covers
  it.
- Trimmed at 27 C, the trip moves with temperature through phit at a fixed threshold: the
  model gives -4.3% at 0 C and +9.5% at 85 C at tt (doc/records.md); supply moves it by
  under 0.5%.
- Noise is an estimate from .noise at the quiet operating point: ngspice has no periodic
  noise analysis.

## Layout

![core layout](core-layout.png)
