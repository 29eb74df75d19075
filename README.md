# esker-trim

esker-trim is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on IHP SG13G2 with
sg13_lv devices. It is meant for a processor die, where it digitizes on-die voltage and
temperature sense nodes. It trims its own comparator offset at every power-up, so that the offset
stays within 1 LSB (1.95 mV) beside switching logic. The macro runs from AVDD of 1.2 V
(1.08 to 1.32 V) over 0 to 110 C, with a 16 MHz clock, a 1.0 V reference and 16 clock cycles a
conversion. Full scale is +/-VREF differential.

## Block diagram

```
 AINP -[esker_cdac P: input TG per bit, VREF/ground driver per bit, 1024 unit caps]- TOPP -[esker_tgsw]-+
                                                                                                       +- VCM
 AINN -[esker_cdac N: input TG per bit, VREF/ground driver per bit, 1024 unit caps]- TOPN -[esker_tgsw]-+
                                                                                                       |
 VREF -[esker_vcm: rppd divider at 0.6 VREF, five-transistor OTA follower, cap_cmim decoupling]- VCM --+

 TOPP, TOPN -[esker_comp, drawn: esker_preamp (NMOS pair, rppd loads, two trim banks)
              -> esker_latch (clock gate, StrongArm, NOR SR latch), clocked by CLK, enabled by EN]- CMP

 esker_ctrl (SystemVerilog): CLK RST_N CMP -> CMP_EN SMP SMPT DP<9:0> DN<9:0> TP<15:0> TN<15:0>
                             DOUT<9:0> DVALID TRIM<4:0> CAL_DONE
```

The converter samples on the bottom plates. While SMP and SMPT are high, every bottom plate sits
on its input and both top plates on VCM. SMPT and SMP fall together at the rising edge that
starts cycle f4, and the DAC delays its own sample enable by 1.6 to 3.0 ns, so the top plates
always open first. Ten binary trials follow at the rising edges of f5 to f14, and DOUT is loaded
at f15 with a DVALID pulse.

The comparator's preamplifier carries two trim banks, one on each side of the input pair. Each
bank has 15 thermometer units, graded geometrically so that every step is equal, and one half
unit. A unit's gate is on its side's input and its drain on its side's output, and its switch sits
on the tail, a fixed node. At reset release the controller settles for eight cycles, takes the
sign from a majority of three decisions with both inputs on VCM, and then sets the four magnitude
bits by majority of three. During the magnitude search the half unit of the other bank is on, so
the search rounds. Reset asserts asynchronously and is released through a two-stage synchroniser,
whose two edges are taken from the settle cycles, so CAL_DONE rises on the 28th rising edge after
reset release. The code stays on the TRIM pins.

The latch clock passes a NAND with EN. The controller drives EN (CMP_EN) from the falling edge of
CLK and holds it high only for the rising edges whose decision it uses: the votes of the trim
search and the trials at f5 to f14. In f15 and f0 to f3, while both top plates sit on VCM, the
latch stays in reset.

## Comparator core layout

![esker_comp layout](doc/esker_comp_layout.png)

`layout/esker_comp.py` draws esker_comp from the kit's KLayout PCells and takes every device's
size and nets from the schematic in `analog/`. The input pair is an ABBA common centroid with a
dummy finger at each end, the two trim banks are mirrored about the pair's axis with each unit
beside its tail switch, the rppd loads are interdigitated between dummies, and the latch sits
above on the same axis. The core is 71.04 x 40.14 um (2852 um2), with 315 fF of extracted wiring.
`signoff run signoff/esker_comp.toml` checks it (kind analog): zero DRC errors, an LVS match of
240 devices and 40 ports, and the trim range of the extracted core at every corner. In
`signoff/esker.toml` every converter and trim bench simulates this C-only extraction inside the
otherwise schematic converter.

## Model, controller testbench and flow

`model/esker_adc_rnm.sv` is a timed real-number model of the macro for chip simulations in
Icarus. It has the macro's pins, instantiates the controller `rtl/esker_ctrl.sv` itself, and
models what sets the codes: the input path as one pole and the sampling instant after SMPT
falls, kT/C noise on each top plate (seeded), each DAC side's bit capacitances and its top-plate
parasitic, the comparator's trip point for every trim state (both banks, with and without the
other bank's half unit), its input-referred noise and its decision time, and VCM. Its parameters
are written in a file that the two model benches make at each corner from block runs on the
corner's models: DC trip sweeps of the core for the trim table, `.noise` of the core, the unit
counts of the DAC read from the netlist with one unit's capacitance and the top-plate parasitic
from short runs, a transient of the core for the decision time and one of the top switch for
the sampling instant. Nothing is kept between benches. The `model` bench converts a coherent
sine of 1024 conversions with 511 cycles at -0.5 dBFS and prints enob_bits, and `modelramp`
runs the ramp bench's own deck on transistors and the same input breakpoints on the model and
prints the largest code difference, ramp_match_lsb.

`tb/esker_ctrl_tb.sv` checks the controller around the model with ideal 2 mV trim steps and no
comparator noise: offsets at (k+0.4) and (k+0.6) steps of both signs for every k, offsets beyond
the range, one vote of every majority flipped, the clock held for 3 us during the search, codes
at, beyond and inside full scale, CAL_DONE after the 28th edge, and the latch enable high exactly
for the decisions that the controller uses. `tb/esker_ctrl_reset_tb.sv` counts the controller's
outputs that are unknown or floating after reset from an all-unknown state. Both run in the
`logic` bench.

`flow/flow.tcl` takes the controller through the stock OpenROAD-flow-scripts flow on
sg13g2_stdcell (two cores, run folder of the bench) and times the routed netlist with its SPEF
in OpenSTA, once at the slow Liberty corner (1.08 V, 125 C) and once at the fast one (1.32 V,
-40 C), with a 5 % derate. Placement and routing repair timing at both corners with a hold
margin of 0.1 ns, and clock-tree clusters keep to eight sinks because of the Liberty fanout
limit. `flow/esker_ctrl.sdc` gives clk a period of 62.5 ns, 10 ns for the comparator's decision
after the rising edge, and 20 ns at every output for the DAC and the trim banks to settle before
the next rising edge. RST_N is bounded but not checked for hold, because its release passes the
synchroniser. The violation count is the detailed router's DRC count plus the nets with antenna
violations, and a net left unrouted stops the flow.

The datasheet, `doc/datasheet.md`, is written for the chip team that integrates the macro. Its
table of results is generated by `doc/datasheet.tcl` and its curves by `doc/plots.tcl`, both
from the folder of one whole sign-off run.

## Results

The figures below come from one whole `signoff run signoff/esker.toml`, made by `.ci/run` in a
clean clone of commit 48869c9 with an empty HOME on this machine (8 cores, with nothing else
running). Every bench that holds esker_comp simulated the C-only extraction of the drawn core
inside the otherwise schematic converter (Netlist column); the DAC, the top switches and the VCM
buffer are schematic. The rows enob_model and model_agreement come from the real-number model,
whose parameters the `model` and `modelramp` benches simulated in the same run from the block
netlists with the extracted core; model_agreement compares it with the transistor-level ramp run
beside it. The logic rows come from Icarus runs of the controller's RTL, and the flow rows from
the routed controller. The comparator noise is an estimate from `.noise` (ngspice
has no periodic noise analysis), here on the extracted core, which gives 195.5 uV against
204.4 uV on the schematic at ss_hot. The same run of `signoff run signoff/esker_comp.toml` gave
SIGNOFF PASS: zero DRC errors, an LVS match, and the trim range of the extracted core at every
corner. Both runs ended in SIGNOFF PASS, and all four planted faults were caught. The stretch row
of 0.8 mV residual offset is missed at every corner. The one open finding of the recorded
sweeps, the step spread of one trim unit, which no locked row judges, is listed in
`signoff/pending`.

<!-- results: written by doc/results.tcl, do not edit by hand -->

Results of the clean-clone CI run of commit 48869c9, made by doc/results.tcl from its spec/values.csv.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Netlist | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| avdd_current | <= 300 | uA | 65.81 |  |  |  | extracted core | ramp |
| cal_cycles | <= 40 | cycles | 27.92 | 27.92 | 27.92 | 27.92 | extracted core | ramp |
| comparator_noise | <= 400 | uV |  | 195.5 |  |  | extracted core | noise |
| core_area | printed | um2 | 2852 |  |  |  | drawn core | esker_comp |
| enob_model | >= 9.3 | bits | 9.835 | 9.791 | 9.86 | 9.851 | model | model |
| enob_model_stretch | >= 9.6 (stretch) | bits | 9.835 | 9.791 | 9.86 | 9.851 | model | model |
| flow_slack_fast | >= 0 | ns | 0.1265 |  |  |  | routed controller | flow |
| flow_slack_slow | >= 0 | ns | 0.3684 |  |  |  | routed controller | flow |
| flow_violations | <= 0 | violations | 0 |  |  |  | routed controller | flow |
| input_hold | <= 0.5 | LSB | 0.001024 | 0.003072 | 0.001536 | 0.000768 | extracted core | hold |
| logic_bench | <= 0 | failures | 0 |  |  |  | controller RTL | logic |
| logic_reset | <= 0 | outputs | 0 |  |  |  | controller RTL | logic |
| model_agreement | <= 1 | LSB | 0 | 0 | 0 | 0 | model | modelramp |
| offset_after_trim | <= 1.5 | mV | 1.304 | 1.052 | 1.055 | 1.307 | extracted core | trim |
| offset_after_trim_stretch | <= 0.8 (stretch) | mV | 1.304 | 1.052 | 1.055 | 1.307 | extracted core | trim |
| offset_before_trim | printed | mV | 7.313 | 7.34 | 7.427 | 7.291 | extracted core | trim |
| ramp_inl | <= 2 | LSB | 0 | 0 | 0 | 0 | extracted core | ramp |
| sine_transistors | >= 9.3 | bits | 9.865 |  |  |  | extracted core | sine |
| smp_low_in_calibration | <= 0 | ns | 0 | 0 | 0 | 0 | extracted core | ramp |
| supply_step | <= 1 | LSB | 0 | 0 | 0 | 0 | extracted core | pstep |
| trim_range | >= 25 | mV | 30.66 | 26.31 | 29.62 | 34.7 | extracted core | trimdac |
| trim_step | >= 1.8, <= 2.2 | mV | 2.044 |  |  |  | extracted core | trimdac |
| vcm_stability | >= 60 | deg | 86.23 | 90.54 | 87.28 | 84.07 | schematic | vcmloop |

Simulation time of each bench in the same run, the total elapsed time that ngspice prints (rusage all) at the end of each run. Every run is one thread on one core, and the runs of the sine bench run side by side.

| Bench | ngspice runs | minutes, all runs | longest run, minutes |
| --- | --- | --- | --- |
| hold | 4 | 3.7 | 1.0 |
| modelramp | 4 | 26.1 | 6.8 |
| noise | 1 | 0.0 | 0.0 |
| pstep | 4 | 11.1 | 2.9 |
| ramp | 4 | 19.7 | 5.1 |
| sine | 8 | 51.7 | 6.6 |
| trim | 80 | 101.0 | 1.7 |
| trimdac | 4 | 2.8 | 0.9 |
| vcmloop | 4 | 0.0 | 0.0 |

Wall time of each command bench that prints its own (wall_seconds), from start to its figures. It holds the block runs for the model's parameters and the Icarus or OpenROAD runs, and counts ngspice runs again that the table above lists.

| Bench | runs | minutes, all runs | longest run, minutes |
| --- | --- | --- | --- |
| flow | 1 | 2.7 | 2.7 |
| logic | 1 | 0.0 | 0.0 |
| model | 4 | 6.3 | 1.7 |
| modelramp | 4 | 26.1 | 6.9 |

<!-- end of results -->

That `.ci/run` took 1755 s (29.3 minutes) of wall time, within the 45 minutes that CI is held
to; the sign-off of esker spent 1490 s on its rows and 213 s on its faults. The
clean-clone run of commit 6bd4d07, with the same circuit but a current tolerance (abstol) of
0.1 nA, took 2544 s: its converter runs near the input rails needed about ten Newton iterations
a timepoint, and its modelramp run at tt, 21 minutes long and started after the 80 trim runs,
ended the run. At 1 nA the
ramp at tt needs three, and every figure of the two runs is the same except sine_transistors
(9.865 against 9.88 bits), enob_model at ff_cold (9.851 against 9.849 bits), avdd_current
(65.8108 against 65.8105 uA) and input_hold, which moved by at most 0.00006 LSB (Design notes,
"Converter transients slow near the input rails").
The sine bench runs its eight segments at once, so it holds eight cores for its longest segment.
Elapsed times grow when many runs share the machine: the ramp at tt took 208 s alone on an idle
core and 306 s in this run, so the times in the table are those of a loaded machine.

## Offset drift and crossings

The trim is found once, at power-up. `make drift` (20 mismatch samples at tt, schematic, the
controller's search done by DC trip sweeps) gives a worst change of the trimmed offset of
3.19 mV (1.6 LSB) for a code found at 0 C and held at 110 C, and 2.29 mV for a code found at
27 C. Nine of the 20 samples drift by more than half an LSB after a power-up at 0 C, so the
background trim between conversions is the first mode after the specification is met.
`make coldtrim` runs the `trim` bench at tt with a power-up at 0 C: the worst residual of 20
samples is 1.30 mV on the extracted core, and one sample of a second set of 20, on the schematic
core, keeps 1.52 mV. The crossing runs of `make crossings` and the trim-step mismatch sweep of
`make trimdac-mismatch` are recorded in `doc/crossings.md` with these sweeps, and the step spread
that misses the plan is listed in `signoff/pending`.

## Getting started

The project needs the `signoff` command of this machine, ngspice 45 with the Icarus co-simulation
library, Icarus Verilog, KLayout 0.30 with the kit's PCells, Yosys with slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, gnuplot (Debian's gnuplot-nox) and
the IHP SG13G2 kit under `$PDK_ROOT`. `signoff`
is the project's sign-off: its last line is SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, and only
SIGNOFF PASS is signed off. Items that are not met yet are listed in `signoff/pending`, which
`signoff run` reads.

Convert the 8-point ramp at the typical corner (installs the Debian packages, builds the
controller and the core's GDS, and runs the whole converter on transistors with the extracted
core):

    apt-get install -y make tcl tcllib && make tt

Run the tests of the measurement scripts:

    apt-get install -y make tcl tcllib && make test

Draw the comparator core and render its picture:

    make layout layout-png

Run one bench at one corner, for example the model's sine or the controller's flow:

    make sim BENCH=model CORNER=ss_hot
    make sim BENCH=flow

Write the README's and the datasheet's tables and the datasheet's curves from a whole run:

    make docs RUN=build/signoff/esker LABEL="the run of commit 1234567"

The sweeps outside CI are make targets whose results are recorded in `doc/crossings.md`:
`make crossings`, `make trimdac-mismatch`, `make drift` and `make coldtrim`.

`bash .ci/run` installs what it uses, builds everything, runs the tests and then `signoff run` on
each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `analog/` | one SPICE subcircuit a block, and `esker_adc.spice`, the analog top |
| `rtl/` | the controller and its wrapper for ngspice's d_cosim |
| `model/` | the real-number model of the macro |
| `tb/` | the controller's testbench around the model and its reset test |
| `flow/` | the controller's OpenROAD flow script, its settings and constraints |
| `bench/` | ngspice decks, and the Tcl scripts that measure their output (`bench/lib/`) |
| `layout/` | the KLayout script that draws the comparator core, and the one that renders it |
| `signoff/` | the configuration, the locked rows and the pending list |
| `tests/` | tcltest tests of the measurement scripts, planted faults in `tests/faults/`, and the model parameters of the controller's testbench in `tests/cases/` |
| `doc/` | the datasheet with its curves, design notes, the design review, the recorded sweeps, and the scripts that write the tables and curves |
