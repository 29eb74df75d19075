# esker-trim datasheet

esker-trim is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on IHP SG13G2 with sg13_lv
devices. It is intended for a processor die, where it digitizes on-die voltage and temperature sense
nodes. The converter samples on the bottom plates of two binary cap_cmim arrays, and a StrongArm
comparator behind a resistively loaded preamplifier makes one decision a clock cycle. At every
power-up the controller trims the comparator offset with two banks of trim transistors in the
preamplifier, so the residual offset stays within one LSB beside switching logic. With BG_EN high a
background loop then holds the trim while the die warms or cools, and a stored code can be loaded at
reset in place of the search. The live trim code is available on the TRIM pins.

Full scale is +/-VREF differential, and a conversion takes 16 cycles of CLK. The macro contains the
analog top (DAC arrays, top-plate switches, VCM buffer and comparator core) and the controller, a
SystemVerilog design for sg13g2_stdcell that runs from DVDD.

## Pins

| Pin | Direction | Supply | Function |
| --- | --- | --- | --- |
| AINP | analog input | AVDD | positive input, sampled onto the P array |
| AINN | analog input | AVDD | negative input, sampled onto the N array |
| VREF | analog input | | reference, which sets full scale and VCM (0.6 VREF) and feeds every bias current |
| AVDD | supply | | analog supply |
| AVSS | ground | | ground of the analog blocks and of the controller |
| DVDD | supply | | supply of the controller |
| CLK | input | DVDD | conversion and calibration clock |
| RST_N | input | DVDD | active-low reset, whose release starts the offset trim |
| BG_EN | input | DVDD | high runs the background trim after CAL_DONE, low holds the code; sampled once a frame, at the falling edge of CLK in f14 |
| TRIM_LD | input | DVDD | high at reset release skips the search and applies TRIM_IN |
| TRIM_IN<4:0> | input | DVDD | stored code in the format of TRIM (for example from fuses), stable from reset release until CAL_DONE |
| DOUT<9:0> | output | DVDD | conversion result, straight binary |
| DVALID | output | DVDD | high for one cycle when DOUT is loaded |
| TRIM<4:0> | output | DVDD | live trim code, with the sign in TRIM<4> and the magnitude in TRIM<3:0>; found at power-up or loaded, then moved by at most one step at a frame boundary by the background loop |
| CAL_DONE | output | DVDD | high once the trim search has ended |

Every analog block takes its bias current from VREF through an rppd resistor, so a step on AVDD does
not move the bias. No block is self-biased, and there is no start-up state.

## Operating conditions

| Parameter | Min | Typ | Max | Unit | Condition |
| --- | --- | --- | --- | --- | --- |
| AVDD | 1.08 | 1.2 | 1.32 | V | |
| DVDD | 1.08 | 1.2 | 1.32 | V | equal to AVDD in every testbench |
| Temperature | 0 | 27 | 110 | C | |
| VREF | | 1.0 | | V | |
| VREF source impedance | | 2 | 50 | ohm | gain error under 1 LSB up to 50 ohm (section Operating conditions) |
| VREF current | | 19.9 | | uA | converting at 1 MS/s, tt (ramp bench, extracted blocks) |
| CLK frequency | | 16 | | MHz | 50 % duty cycle |
| Differential input AINP - AINN | -VREF | | +VREF | V | |
| Input common mode | VREF/2 - 25 mV | VREF/2 | VREF/2 + 25 mV | V | |
| Input hold after the sampling edge | 5 | | | ns | rising CLK edge that starts f4 |
| RST_N release after AVDD and VREF are up | 1 | | | us | |

The VREF pin carries the switching charge of the DAC arrays besides the bias currents, and no VREF
decoupling is placed inside the macro. Every converter testbench of the results drives VREF through
2 ohm. The reference drops under the switching current, so its source impedance shows as gain error.
A recorded sweep at tt (`make vref-impedance`, drawn blocks extracted) gives a gain error of -0.75
LSB between the end transitions at 50 ohm and 0 at 2 ohm. At 200 ohm the codes of the 8-point ramp
move outward from mid-scale by up to 2 codes, and at 1000 ohm by up to 7 codes (about 1.6 % of
gain). The ramp stays within 1 LSB of its end-point line at every resistance up to 1000 ohm. The
testbenches drive each analog input through 25 ohm (50 ohm differential) with 100 ps edges, and CLK
and RST_N through 50 ohm with 100 ps edges. Each input sees the bottom plates of its array, about
2.25 pF, while it is sampled.

The reset release must wait at least 1 us after AVDD and VREF are up, because the VCM buffer settles
from 0 V within that time and the trim search is made at VCM. The analog top inverts CAL_DONE into
the buffer's FAST input, which adds a start-up leg (24 uA of tail current against 4 uA) from
power-up until the search ends. With both top plates on, VCM comes within 10 mV of its settled value
670 ns after the supply ramps start at worst (ss_cold, extracted buffer, row vcm_startup of the
buffer's own configuration, same run as the results below), and turning the leg off moves VCM by at
most 1.11 mV (ss_hot). Every testbench that calibrates starts with VCM at 0 V and uses this delay.

## Conversion

Conversions start after CAL_DONE rises and follow each other without a gap, one every 16 cycles of
CLK. While SMP and SMPT are high, every bottom plate sits on its input and both top plates on VCM.
Both fall at the rising edge that starts f4, which is the sampling instant. The DAC delays its own
sample enable by 1.6 to 3.0 ns (SMP falling to the gate of the input switches, schematic DAC at the
four corners and the crossings, `bench/crossings/sample_delay.spice`), so the top plates always open
first, and the input must stay where it was for the hold time after that edge. Ten binary trials
follow, and DOUT is loaded at the start of f15.

| Cycle | Activity |
| --- | --- |
| f0 to f3 | tracking, with the bottom plates on AINP and AINN, the top plates on VCM and the latch held in reset |
| f4 | sampling edge at its start, bottom plates driven to mid-code a few ns later |
| f5 to f14 | one trial a cycle, MSB first, with the decision at the rising edge and the DAC move at the falling edge |
| f14, falling edge | with BG_EN high, SMPT rises, so both top plates return to VCM while the bottom plates hold the final code, and the background test code goes onto the trim banks |
| f15 | DOUT loaded and DVALID high for the cycle; with BG_EN high the latch takes the background test decision at the rising edge, captured at the falling edge, where the trim banks return to the live code; with BG_EN low the latch is held in reset |

The rising edge that starts f0 of the first conversion is the one after CAL_DONE rises, so the first
sampling edge is the 33rd rising edge after reset release and the first DVALID starts at the 44th.
DOUT changes only at the rising edge that starts f15 and then holds for 16 cycles. A receiver
clocked by CLK captures DOUT at the next rising edge, where it still sees DVALID high. The delay
from sampling to a new DOUT is 11 cycles.

The testbenches apply each new input at the rising edge that starts f0, 250 ns before the sampling
edge, with a step of up to full scale.

DOUT is straight binary. With Vd = AINP - AINN, the ideal code is floor(512 (1 + Vd / VREF)),
limited to 0 to 1023, so code 512 starts at Vd = 0 and 1 LSB is 2 VREF / 1024 (1.953 mV at VREF =
1.0 V).

The offset error of the transfer, the place of the transition 511|512 against Vd = 0, is -0.5 to
+0.5 LSB over the four corners for the sample without mismatch: +0.375 LSB at tt, -0.5 at ss_hot,
+0.25 at ss_cold and +0.5 at ff_cold, in steps of 1/8 LSB (`transitions` bench with the extracted
core, top switch and VCM buffer, commit 4bbe16a, Crossings and recorded sweeps, section Locked
corners). It is set by the residual offset after trim, which changes with the corner and the sample.
The transitions near the ends keep their place against the mid-scale one within 1/8 LSB at these
corners, so the whole transfer moves with it. Over mismatch samples the transfer's offset was not
measured; the comparator's residual after trim is within 1.312 mV (0.67 LSB) over the 20 mismatch
samples a corner of row offset_after_trim, and other samples can keep more (section Offset drift
after power-up).

## Power-up calibration

The controller holds every register in reset while RST_N is low. Reset is asserted asynchronously
and released synchronously, by a two-stage synchroniser that releases the controller at the second
rising edge of CLK after RST_N rises. The two edges of the synchroniser are taken from the settle
cycles, so CAL_DONE rises on the 28th rising edge after reset release. A release that meets the
first edge within the synchroniser's recovery time can add one cycle.

During the whole search SMP stays low and SMPT high, so both top plates sit on VCM and the bottom
plates are driven at mid-code. The inputs are not sampled and may move freely. Cycles are counted
from the first rising edge after reset release (c0).

| Cycles | Activity |
| --- | --- |
| c0 to c7 | trim off, settling |
| c8 to c10 | three decisions, whose majority gives the sign and picks the bank that opposes the offset |
| c11 to c14 | magnitude bit 3 set, three decisions, bit kept if the majority still reads the first polarity |
| c15 to c18 | the same for bit 2 |
| c19 to c22 | the same for bit 1 |
| c23 to c26 | the same for bit 0 |
| c27 | half unit off, CAL_DONE rises |

From the trial of bit 3 onwards the half unit of the other bank is on, adding about half a step in
the direction of the offset, so the search rounds to the nearest code instead of truncating. The
half unit is 0.56 of the mean step at ff_cold, where the step is largest and spreads most under
mismatch, and 0.58 to 0.60 at the other corners (`trimdac` bench), so the residual after trim lies
between -0.56 and +0.44 of a step at ff_cold. An offset beyond the trim range ends at full code.
TRIM<4:0> follows the search while CAL_DONE is low and is final once CAL_DONE is high.

| TRIM bit | Meaning |
| --- | --- |
| TRIM<4> | 1 selects bank n, which moves the trip point up, and 0 selects bank p, which moves it down |
| TRIM<3:0> | number of thermometer units switched on in the selected bank, 0 to 15 |

Each step is about 2 mV input-referred at tt, and the range is at least 25 mV each way at every
corner (rows trim_step and trim_range below).

## Background trim

The power-up search leaves the residual offset within half a step at the power-up temperature, but
the offset of a sample moves as the die warms (section Offset drift after power-up). With BG_EN high
after CAL_DONE, the controller repeats the search's own rounding comparison once a frame, in f15,
and moves the code by one step when the trip point has left the code's hold region. Conversions go
on without a gap, and the sampling edge, DOUT and DVALID keep their timing. The loop uses the
comparator, the trim banks and their half units, and nothing is added to the analog blocks.

Let L be the live code as a signed number, positive for TRIM<4> = 1 (bank n, which raises the trip
point), s the step from L to the next code away from zero and h the shift of one half unit, 0.56 to
0.60 of a step. The tests come in pairs of frames, each test with the half unit of the bank that is
not active on, which shifts the trip point by the whole h at any code:

| Live code | Even frame | Odd frame |
| --- | --- | --- |
| L > 0 | L+1, the upper test | L, the lower test |
| L = 0 | +1, the upper test | -1, the lower test |
| L < 0 | L-1, the lower test | L, the upper test |

The upper test votes up when CMP is 1 (trip point too low), and the lower test votes down when CMP
is 0 (trip point too high). A pair gives one vote: up, down, or a hold when neither or both tests
vote. A counter adds the votes and is cleared by a hold or by a vote against its sign. At eight
votes in a row, 16 frames, the code moves one step at the falling edge in f15, and the counter
clears. The code saturates at +15 and -15 and never wraps. BG_EN is sampled at the falling edge in
f14; a frame that sees it low runs no test, clears the counter and holds the code, and SMPT and the
latch enable then follow the plain frame.

The hold region of code L is the power-up search's rounding interval, exactly one step wide, so a
step always lands inside the hold region of the new code and two codes cannot toggle, whatever the
step's mismatch. The residual stays within max(h, s - h) of the step at hand, the bound of the
power-up search. A trip point that has left the hold region moves the code after 16 to 18 frames (16
to 18 us at 1 MS/s), so a code k steps off returns in about 16 k frames. The counter is the loop's
only hysteresis against comparator noise.

| Figure | tt | ss_hot | ss_cold | ff_cold | Source |
| --- | --- | --- | --- | --- | --- |
| power-up code (signed level) | 0 | +1 | 0 | 0 | `bgtrim`, nominal sample, extracted core |
| code loaded at reset (signed level) | -1 | +2 | -1 | -1 | one level off on the side of the power-up residual |
| frames until the code is back (row bg_settle, at most 40) | 16 | 16 | 16 | 16 | `bgtrim`, extracted core |
| residual offset with the code held (row bg_residual, at most 1.5 mV) | 0.806 mV | 1.068 mV | 0.584 mV | 0.803 mV | `bgtrim`, extracted core |
| code changes in the last 32 frames (row bg_hold, at most 0) | 0 | 0 | 0 | 0 | `bgtrim`, extracted core |
| worst residual, offset drifting 4 mV up and back (row drift_residual, at most 1.5 mV) | 1.281 mV | 1.185 mV | 1.333 mV | 1.387 mV | `modeldrift`, model |
| code changes per step that the drift requires (row drift_changes, at most 2) | 1 | 0.667 | 1 | 1 | `modeldrift`, model |

The `bgtrim` figures at ss_cold and ff_cold come from `make bgtrim-cold` at commit fbddc46, which
runs the same bench outside CI (Crossings and recorded sweeps, section Background trim at the cold
corners), and the others from the run named in section Results by corner. The transistor benches
have no device noise, so they show the loop's logic on the real comparator. Under noise the model
shows no extra code change at any corner (modeldrift, 20000 conversions with the comparator noise of
the block runs, 0.13 to 0.20 mV rms), and the controller's testbench holds the code for 2000 frames
with 0.2 mV rms inside the hold region. With the loop on, the 8-point ramp at tt keeps every code
(row bg_ramp_inl, 0 LSB); its eight conversions are too few for a step.

### Stored-code load

With TRIM_LD high at reset release, the controller skips the search and applies TRIM_IN from the
first cycle after release. CAL_DONE still rises on the 28th rising edge after reset release, and the
latch is not clocked during calibration. With BG_EN high, the loop then moves a stored code that no
longer fits the temperature back into its hold region at 16 frames a step.

## Results by corner

The corners tie process, supply, temperature and the passives together as follows. VREF is 1.0 V at
every corner.

| Corner | Process | AVDD and DVDD (V) | Temperature (C) | rppd and cap_cmim |
| --- | --- | --- | --- | --- |
| tt | tt | 1.2 | 27 | typical |
| ss_hot | ss | 1.08 | 110 | wcs |
| ss_cold | ss | 1.08 | 0 | wcs |
| ff_cold | ff | 1.32 | 0 | bcs |

Every figure of this datasheet that names no other source comes from one run, the clean-clone CI run
of commit fbddc46 (`.ci/run` with an empty HOME, `signoff run` on all four configurations, each
ending in SIGNOFF PASS). Every converter bench simulates the C-only extractions of the drawn
comparator core, top-plate switches and VCM buffer inside the otherwise schematic converter. The DAC
arrays are schematic with estimated wire loads. The comparator noise is an estimate from `.noise`,
because ngspice has no periodic noise analysis and its devices are silent in transient. Rows marked
as stretch are printed and gate nothing. The descriptions are those of the esker-trim specification,
and where one names the schematic, the Source column gives the netlist that the run simulated.

<!-- results by corner: written by doc/datasheet.tcl, do not edit by hand -->

Generated by doc/datasheet.tcl from spec/values.csv of the clean-clone CI run of commit fbddc46.

Each cell gives the worst figure at its corner, over the 20 mismatch samples of the offset rows and over the two loads or input levels where a bench prints two. A blank cell is a corner at which the row is not judged, and "not run" marks a judged corner for which the run gave no figure.

| Row | Description | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Source |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ramp_inl | 8-point full-scale ramp after trim: largest code error from the endpoint line | <= 2 | LSB | 0 | 0 | 0 | 0 | extracted core, switches and buffer |
| offset_after_trim | residual comparator offset after the power-up trim, 20 mismatch samples | <= 1.5 | mV | 1.312 | 1.062 | 1.186 | 1.312 | extracted core, switches and buffer |
| offset_before_trim | comparator offset before trim, printed only | printed | mV | 7.499 | 7.5 | 6.5 | 6.499 | extracted core, switches and buffer |
| cal_cycles | clock cycles from reset release to the end of the trim search, on transistors | <= 40 | cycles | 27.92 | 27.92 | 27.92 | 27.92 | extracted core, switches and buffer |
| supply_step | code change for a 60 mV AVDD step during conversion, input at quarter scale | <= 1 | LSB | 0 | 0 | 0 | 0 | extracted core, switches and buffer |
| comparator_noise | comparator input-referred noise, an estimate from .noise on the schematic | <= 400 | uV |  | 195.5 |  |  | extracted core |
| enob_model | ENOB for a near-Nyquist sine, on the real-number model | >= 9.3 | bits | 9.826 | 9.822 | 9.858 | 9.834 | model |
| avdd_current | AVDD current converting at 1 MS/s, on transistors | <= 300 | uA | 47.83 |  |  |  | extracted core, switches and buffer |
| offset_after_trim_stretch | stretch: residual offset after trim | <= 0.8 (stretch) | mV | 1.312 | 1.062 | 1.186 | 1.312 | extracted core, switches and buffer |
| enob_model_stretch | stretch: ENOB on the model | >= 9.6 (stretch) | bits | 9.826 | 9.822 | 9.858 | 9.834 | model |
| model_agreement | largest code difference between the model and the transistor-level 8-point ramp, both in one run | <= 1 | LSB | 0 | 1 | 0 | 0 | model against the extracted core, switches and buffer |
| trim_range | input-referred offset shift at full trim code, the smaller of the two signs | >= 25 | mV | 31.58 | 27.33 | 30.67 | 35.49 | extracted core |
| trim_step | mean input-referred trim step at typical, 2 mV nominal | >= 1.8, <= 2.2 | mV | 2.105 |  |  |  | extracted core |
| sine_transistors | main function at typical: ENOB of a near-Nyquist sine converted on transistors | >= 9.3 | bits | 9.849 |  |  |  | extracted core, switches and buffer |
| vcm_stability | phase margin of the common-mode buffer's loop, lightest and heaviest load | >= 60 | deg | 85.78 | 89.84 | 86.78 | 83.59 | extracted switches and buffer |
| core_area | area of the drawn comparator core | printed | um2 | 2827 |  |  |  | drawn core |
| logic_bench | failures of the controller's self-checking bench around the model | <= 0 | failures | 0 |  |  |  | controller RTL |
| logic_reset | controller outputs still unknown after reset, in Icarus | <= 0 | outputs | 0 |  |  |  | controller RTL |
| flow_slack_slow | worst setup or hold slack of the routed controller at the slow corner, 5% derate | >= 0 | ns | 0.4037 |  |  |  | routed controller |
| flow_slack_fast | worst setup or hold slack of the routed controller at the fast corner, 5% derate | >= 0 | ns | 0.1396 |  |  |  | routed controller |
| flow_violations | routing and design-rule violations of the routed controller | <= 0 | violations | 0 |  |  |  | routed controller |
| smp_low_in_calibration | time SMP is high between reset release and CAL_DONE, so the bottom plates stay driven through the trim search | <= 0 | ns | 0 | 0 | 0 | 0 | extracted core, switches and buffer |
| input_hold | change of the held sample when the input jumps to the opposite full scale at the stated hold time after the sampling edge | <= 0.5 | LSB | 0.0003072 | 0.005632 | 0.002048 | 0.000512 | extracted core, switches and buffer |
| bg_settle | frames until the background loop brings a code loaded one step off back to the power-up result | <= 40 | frames | 16 | 16 |  |  | extracted core, switches and buffer |
| bg_residual | residual comparator offset with the code that the background loop holds | <= 1.5 | mV | 0.8059 | 1.068 |  |  | extracted core, switches and buffer |
| bg_hold | code changes of the background loop in the last 32 frames, once settled | <= 0 | changes | 0 | 0 |  |  | extracted core, switches and buffer |
| bg_ramp_inl | 8-point full-scale ramp with the background loop running after the power-up search | <= 2 | LSB | 0 |  |  |  | extracted core, switches and buffer |
| bg_ramp_changes | code changes of the background loop during the 8-point ramp | <= 0 | changes | 0 |  |  |  | extracted core, switches and buffer |
| drift_residual | largest residual offset on the model after the first settle, offset drifting by 4 mV and back with the background loop on | <= 1.5 | mV | 1.281 | 1.185 | 1.333 | 1.387 | model |
| drift_changes | code changes of the background loop on the model per step that the drift requires | <= 2 | changes per step | 1 | 0.667 | 1 | 1 | model |

<!-- end of results by corner -->

The rows marked "model" in the Source column come from the real-number model of the macro,
model/esker_adc_rnm.sv, with the real controller inside it. Its parameters were simulated in the
same run at each corner from the block netlists, with the extracted comparator core. The model gives
an ENOB of 9.822 to 9.858 bits for a near-Nyquist sine over the four corners (9.826 bits at tt), and
its codes of the 8-point ramp equal those of the transistor-level ramp at tt, ss_cold and ff_cold.
At ss_hot every transistor-level code is one above the model's, because the transistor-level
transitions sit 0.5 LSB below their ideal places there (section Conversion), so the inputs lie 1.44
LSB above a measured transition. The controller's self-checking bench around the model reports 0
failures, and the reset test in Icarus leaves 0 outputs unknown. The routed controller has a worst
slack of 0.4037 ns at the slow corner and 0.1396 ns at the fast corner (a hold path) with a 5 %
derate, and 0 routing and design-rule violations.

## Power

The AVDD current converting at 1 MS/s is 47.83 uA at tt, averaged over six conversions of the ramp
bench (extracted blocks), which is 57.4 uW at 1.2 V. The VREF current in the same conversions is
19.90 uA, 19.9 uW at 1.0 V. The controller runs as a logic co-simulation in every converter
testbench, so its DVDD current is not simulated. OpenSTA's power report in the final report of the
`flow` bench (same run, routed controller, slow Liberty corner, the flow's default switching
activity with CLK at 16 MHz) estimates 61.1 uW; this is an estimate of the tool, not a simulation.

The comparator core and the VCM buffer were simulated alone in the same run: the core deciding on
every edge of a 16 MHz clock with 2 mV at its input (`trimdac` bench), and the buffer with its
start-up leg off and both top plates on (`vcmloop` bench), both extracted. The third line is the
converter's current less the other two, so it also holds any difference between the core in the
converter, where the latch is clocked only for the decisions that are used, and the core alone.

| Block | AVDD current at tt | VREF current at tt | Budget of the architecture |
| --- | --- | --- | --- |
| preamplifier with its bias, trim banks, latch and clock gate (esker_comp) | 40.03 uA | 14.17 uA | 165 uA from AVDD |
| VCM buffer (esker_vcm) | 4.30 uA | 1.84 uA | 10 uA from AVDD and VREF together |
| the rest: switch drivers of both DAC sides, both top-plate switches, DAC charge | 3.50 uA | 3.89 uA | 20 uA from AVDD |
| Total (ramp bench) | 47.83 uA | 19.90 uA | |

## Figure of merit

The figure of merit (Walden) is FOM = (P_AVDD + P_VREF) / (2^ENOB fs), with fs = 1 MS/s and the ENOB
of the transistor-level sine at tt (row sine_transistors, 9.849 bits, extracted blocks). With P_AVDD
= 57.4 uW and P_VREF = 19.9 uW from the ramp bench of the same run, it is 83.8 fJ per conversion
step. AVDD alone contributes 62.2 fJ per conversion step. The controller's DVDD power is not
included, because it is not simulated.

## Area

| Part | Area | Source |
| --- | --- | --- |
| comparator core (esker_comp) | 2827 um2 (70.44 x 40.14 um) | drawn, bounding box |
| top-plate switch (esker_tgsw), two in the macro | 221 um2 each | drawn, bounding box |
| VCM buffer with its 6 pF of decoupling (esker_vcm) | 13932 um2 (101.14 x 137.75 um) | drawn, bounding box |
| two DAC arrays with wiring | about 0.012 mm2 | estimate of the architecture |
| controller | 0.0267 mm2 | routed block of the `flow` bench: 7479 um2 of standard cells without fill, placed at 40 % utilization |
| macro | at most 0.05 mm2 | estimate of the architecture |

![Layout of the comparator core](esker_comp_layout.png)

The comparator core is drawn from the kit's KLayout PCells. The input pair is an ABBA common
centroid with a dummy finger at each end, the two trim banks are mirrored about the pair's axis with
each unit beside its tail switch, the rppd loads are interdigitated between dummies, and the latch
sits above on the same axis.

![Layout of the top-plate switch](esker_tgsw_layout.png)

The top-plate switch is drawn as one cell, of which the macro places two. Its PMOS (10.7/0.5 um) and
NMOS (8.3/0.35 um) have long channels, because at equal on-resistance and at ff, 1.08 V, 110 C the
PMOS leaks about a fifth and the NMOS about a third of what a minimum-length device leaks
(`tgsw_leak` sweep, crossing record). Its half-size dummies sit beside the main devices on the
top-plate side, and its four gate drivers at the other end. The on-resistance is 1.885 kOhm at VCM
at ss, 1.08 V, 0 C, the differential pedestal at most 0.028 mV, and an open switch lets a top plate
at its first-trial level droop by at most 0.904 LSB over a conversion (extracted switch, row droop
of its own configuration in the same run). At ff, 1.08 V, 110 C, with VCM nominal, the end
transitions keep their place against the mid-scale one within 0.125 LSB (rppd and cap_cmim at wcs)
to 0.25 LSB (at bcs) at an input common mode of 0.5 V, within 0.125 LSB at 0.475 V and within 0.25
LSB at 0.525 V, where both ends lie away from mid-scale and the gain error between them is +0.375
LSB (`transitions` bench, extracted core, switch and buffer, commit 4bbe16a, Crossings and recorded
sweeps, section Input common mode at the ends of its range). With the top plate held alone at the
ends of its range for a whole conversion (1.12 and 0.08 V, input common mode and VCM both at their
limits) the droop is 2.6 to 2.9 LSB, over the 1.5 LSB budget, which is listed in `signoff/pending`.

![Layout of the VCM buffer](esker_vcm_layout.png)

Each resistor of the VCM buffer is one bent rppd PCell. The five divider units lie side by side
between end dummies, with the three below the tap in the middle, and the bias resistor lies above
them. The follower's input pair is in ABBA order with a dummy at each end, and the four decoupling
capacitors sit above the array. VCM is within -5.10 to +6.25 mV of 0.6 VREF at every corner with the
start-up leg on or off (extracted buffer, `vcmstart` bench of the buffer's own configuration in the
same run).

## Offset drift after power-up

With BG_EN low the code found at power-up is held while the die warms. The drift of the trimmed
offset was recorded by `make drift` on the schematic core, with 20 mismatch samples at tt, on the
circuit of commit 071a07d (Crossings and recorded sweeps, section Offset drift after power-up). The
search is made by DC trip sweeps of the preamplifier at the power-up temperature, and the trip point
is then found at 0 C and at 110 C with the code held. The latch's own offset is not in these
figures.

| Power-up temperature | Worst drift | Samples over half an LSB (0.98 mV) |
| --- | --- | --- |
| 0 C | 3.19 mV (1.63 LSB), held at 110 C | 9 of 20 |
| 27 C | 2.29 mV (1.17 LSB), held at 110 C | 4 of 20 |

Most of the drift is the sample's own offset moving with temperature, not a change of the trim step.

The residual right after a power-up at 0 C was recorded by `make coldtrim`, which runs the `trim`
bench (the controller's clocked search) at tt and 0 C over 20 mismatch samples, once on the
extracted core and once on the schematic core (Crossings and recorded sweeps, section Clocked trim
with power-up at 0 C). On the extracted core the worst residual is 1.30 mV. On the schematic core,
whose 20 mismatch samples are a different set, one sample keeps 1.52 mV, above the 1.5 mV of
offset_after_trim, because one of its trim steps is too large for the half unit to round. The DC
search of `make drift` leaves one sample at 1.53 mV for the same reason.

The background loop takes the drift out while the macro converts. `make warmtrim` trims 20 mismatch
samples at tt on the extracted core by the power-up search at 0 C and loads each code by TRIM_LD at
110 C with BG_EN high (Crossings and recorded sweeps, section Background trim at 110 C from a
power-up at 0 C). With the loaded code the worst residual is 2.38 mV. After the loop every sample is
within 1.08 mV, eight samples having moved by one step 16 frames after CAL_DONE, and no sample
changes its code in its last 32 frames.

## Model, testbench and flow

`model/esker_adc_rnm.sv` is a timed real-number model of the macro for chip simulations in Icarus.
It has the macro's pins, instantiates the controller `rtl/esker_ctrl.sv` itself, and models what
sets the codes: the input path as one pole and the sampling instant after SMPT falls, kT/C noise on
each top plate (seeded), each DAC side's bit capacitances and its top-plate parasitic, the
comparator's trip point for every trim state (both banks, with and without the other bank's half
unit), its input-referred noise and its decision time, and VCM. Its parameters are written in a file
that the two model benches make at each corner from block runs on the corner's models: DC trip
sweeps of the core for the trim table, `.noise` of the core, the unit counts of the DAC read from
the netlist with one unit's capacitance and the top-plate parasitic from short runs, a transient of
the core for the decision time and one of the top switch for the sampling instant. Nothing is kept
between benches. The `model` bench converts a coherent sine of 1024 conversions with 511 cycles at
-0.5 dBFS and prints enob_bits. The `ramp` bench runs the 8-point ramp once on transistors, makes
the model's parameters beside it, runs the same input breakpoints on the model and prints the
largest code difference, ramp_match_lsb.

`tb/esker_ctrl_tb.sv` checks the controller around the model with ideal 2 mV trim steps and no
comparator noise: offsets at (k+0.4) and (k+0.6) steps of both signs for every k, offsets beyond the
range, one vote of every majority flipped, the clock held for 3 us during the search, codes at,
beyond and inside full scale, CAL_DONE after the 28th edge, and the latch enable high exactly for
the decisions that the controller uses. For the background loop and the stored-code load the same
bench runs the trim table above and a second one with a step of 3.06 mV between codes 2 and 3 of
each bank and half units of half the mean step (`tests/cases/logic_step.params`), and checks in
every half cycle the test code, its half unit, SMPT, the latch enable, DVALID and DOUT against a
reference of the loop written in the bench: an offset drifting up across three steps and back down,
each settle within max(h, s - h), the 3.06 mV step with no code change over 2000 frames, 0.2 mV rms
of comparator noise inside the hold region with no change over 2000 frames and a point 0.5 mV
outside it that moves, saturation at +15 and -15, BG_EN dropped and raised at each half cycle of a
frame, and TRIM_LD with codes +15, -15 and both forms of zero. `tb/esker_ctrl_reset_tb.sv` counts
the controller's outputs that are unknown or floating after reset from an all-unknown state. Both
run in the `logic` bench.

`flow/flow.tcl` takes the controller through the stock OpenROAD-flow-scripts flow on sg13g2_stdcell
(two cores, run folder of the bench) and times the routed netlist with its SPEF in OpenSTA, once at
the slow Liberty corner (1.08 V, 125 C) and once at the fast one (1.32 V, -40 C), with a 5 % derate.
Placement and routing repair timing at both corners with a hold margin of 0.1 ns, and clock-tree
clusters keep to eight sinks because of the Liberty fanout limit. `flow/esker_ctrl.sdc` gives clk a
period of 62.5 ns, 10 ns for the comparator's decision after the rising edge, and 20 ns at every
output for the DAC and the trim banks to settle before the next rising edge. RST_N is bounded but
not checked for hold, because its release passes the synchroniser. The violation count is the
detailed router's DRC count plus the nets with antenna violations, and a net left unrouted stops the
flow.

## Curves

The curves are drawn by doc/plots.tcl from the run folders of the benches.

![Ramp codes at the four corners](ramp_codes.png)

Codes of the 8-point ramp after trim at the four corners (ramp bench, extracted core). Conversion k
has the input -0.875 + 0.25 k + 1.875/1024 V, 15/16 LSB above its ideal transition and 0.31 to 0.56
LSB from the nearest measured one at each corner (section Conversion).

![Spectrum of the transistor-level sine](sine_spectrum.png)

Spectrum of the 64-conversion coherent sine at tt, 31 cycles in 64 conversions at -0.5 dBFS, each
bin's power against the signal bin (sine bench, extracted core). The four segments of the record, 16
conversions each, each start from their own calibration.

![Spectrum of the model's sine](model_spectrum.png)

Spectrum of the model's 1024-conversion coherent sine at tt, 511 cycles in 1024 conversions at -0.5
dBFS (model bench, real-number model with parameters from the extracted core).

![Offset before and after trim](trim_offsets.png)

Signed offset before and after the power-up trim of the 20 mismatch samples at each corner (trim
bench with the controller, extracted core).

![Trip point against trim code](trim_trip_points.png)

Trip point of the comparator core without mismatch against the trim code of each bank at the four
corners (trimdac bench, extracted core).
