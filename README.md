# esker-trim

esker-trim is a 10-bit, 1 MS/s fully differential SAR ADC hard macro on IHP SG13G2 with sg13_lv
devices, for a processor die, where it digitizes on-die voltage and temperature sense nodes. It
trims its own comparator offset at every power-up, so that the offset stays within 1 LSB
(1.95 mV) beside switching logic. With BG_EN high, a background loop keeps the trim while the die
warms, with one test decision in the last cycle of each conversion, and a stored code can be
loaded at reset in place of the search. The macro runs from AVDD of 1.2 V (1.08 to 1.32 V) over
0 to 110 C, with a 16 MHz clock, a 1.0 V reference and 16 clock cycles a conversion. Full scale
is +/-VREF differential. The datasheet is `doc/datasheet.md`.

## Block diagram

```
 AINP -[esker_cdac P: input TG per bit, VREF/ground driver per bit, 1024 unit caps]- TOPP -[esker_tgsw, drawn]-+
                                                                                                              +- VCM
 AINN -[esker_cdac N: input TG per bit, VREF/ground driver per bit, 1024 unit caps]- TOPN -[esker_tgsw, drawn]-+
                                                                                                              |
 VREF -[esker_vcm, drawn: rppd divider at 0.6 VREF, five-transistor OTA follower, cap_cmim decoupling]- VCM --+
 CAL_DONE -[inverter]- FAST -> esker_vcm start-up leg, on until the trim search ends

 TOPP, TOPN -[esker_comp, drawn: esker_preamp (NMOS pair, rppd loads, two trim banks)
              -> esker_latch (clock gate, StrongArm, NOR SR latch), clocked by CLK, enabled by EN]- CMP

 esker_ctrl (SystemVerilog): CLK RST_N CMP BG_EN TRIM_LD TRIM_IN<4:0>
                             -> CMP_EN SMP SMPT DP<9:0> DN<9:0> TP<15:0> TN<15:0>
                                DOUT<9:0> DVALID TRIM<4:0> CAL_DONE
```

## Results

The table below comes from one whole `signoff run signoff/esker.toml`, made by `.ci/run` in a clean
clone of commit 67c65ca with an empty HOME on this otherwise idle machine, which took 3265 s
(54.4 minutes, over the 30 minutes that CI aims at). All four configurations ended in SIGNOFF
PASS: every row of esker was met and every planted fault was caught, and esker_comp, esker_tgsw
(the top switch) and esker_vcm (the VCM buffer) passed their own checks. The Netlist column gives what each bench simulated: the
C-only extractions of the drawn comparator core, top switches and VCM buffer inside the otherwise
schematic converter, the real-number model (with parameters simulated in the same run from the
block netlists), the controller's RTL in Icarus, or the routed controller. The comparator noise is
an estimate from `.noise`, because ngspice has no periodic noise analysis. The stretch row of
0.8 mV residual offset is missed at every corner. The rows of the background loop at ss_cold and
ff_cold run outside CI (`make bgtrim-cold`).

The drawn blocks' own configurations in the same run:

| Configuration | Checks | Row | Worst figure | Area |
| --- | --- | --- | --- | --- |
| esker_comp | DRC 0 errors, LVS match, layout fault caught | core_trim_range (at least 25 mV) | 26.31 mV | 2842 um2 |
| esker_tgsw | DRC 0 errors, LVS match, layout fault caught | droop (at most 1.5 LSB, four corners and ff, 1.08 V, 110 C) | 0.904 LSB at ff, 1.08 V, 110 C | 221 um2 |
| esker_vcm | DRC 0 errors, LVS match, layout fault caught | vcm_stability (at least 60 deg), vcm_startup (at most 1000 ns) | 83.96 deg at ff_cold, 688 ns at ss_cold | 13932 um2, from its own sign-off run of commit 65d7653 |

<!-- results: written by doc/results.tcl, do not edit by hand -->

Results of the run named above, made by doc/results.tcl from its spec/values.csv.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Netlist | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| avdd_current | <= 300 | uA | 47.86 |  |  |  | extracted core, switches and buffer | ramp |
| bg_hold | <= 0 | changes | 0 | 0 |  |  | extracted core, switches and buffer | bgtrim |
| bg_ramp_changes | <= 0 | changes | 0 |  |  |  | extracted core, switches and buffer | bgramp |
| bg_ramp_inl | <= 2 | LSB | 0 |  |  |  | extracted core, switches and buffer | bgramp |
| bg_residual | <= 1.5 | mV | 1.312 | 0.8331 |  |  | extracted core, switches and buffer | bgtrim |
| bg_settle | <= 40 | frames | 16 | 16 |  |  | extracted core, switches and buffer | bgtrim |
| cal_cycles | <= 40 | cycles | 27.92 | 27.92 | 27.92 | 27.92 | extracted core, switches and buffer | ramp |
| comparator_noise | <= 400 | uV |  | 195.5 |  |  | extracted core | noise |
| core_area | printed | um2 | 2842 |  |  |  | drawn core | esker_comp |
| drift_changes | <= 2 | changes per step | 1 | 0.667 | 1 | 1 | model | modeldrift |
| drift_residual | <= 1.5 | mV | 1.275 | 1.118 | 1.276 | 1.4 | model | modeldrift |
| enob_model | >= 9.3 | bits | 9.829 | 9.821 | 9.858 | 9.832 | model | model |
| enob_model_stretch | >= 9.6 (stretch) | bits | 9.829 | 9.821 | 9.858 | 9.832 | model | model |
| flow_slack_fast | >= 0 | ns | 0.1396 |  |  |  | routed controller | flow |
| flow_slack_slow | >= 0 | ns | 0.4037 |  |  |  | routed controller | flow |
| flow_violations | <= 0 | violations | 0 |  |  |  | routed controller | flow |
| input_hold | <= 0.5 | LSB | 0.0007168 | 0.002458 | 0.001024 | 0.001024 | extracted core, switches and buffer | hold |
| logic_bench | <= 0 | failures | 0 |  |  |  | controller RTL | logic |
| logic_reset | <= 0 | outputs | 0 |  |  |  | controller RTL | logic |
| model_agreement | <= 1 | LSB | 1 | 1 | 0 | 1 | model | modelramp |
| offset_after_trim | <= 1.5 | mV | 1.069 | 1.057 | 1.291 | 1.307 | extracted core, switches and buffer | trim |
| offset_after_trim_stretch | <= 0.8 (stretch) | mV | 1.069 | 1.057 | 1.291 | 1.307 | extracted core, switches and buffer | trim |
| offset_before_trim | printed | mV | 9.313 | 9.384 | 9.428 | 9.291 | extracted core, switches and buffer | trim |
| ramp_inl | <= 2 | LSB | 1 | 0.857 | 0 | 1 | extracted core, switches and buffer | ramp |
| sine_transistors | >= 9.3 | bits | 9.841 |  |  |  | extracted core, switches and buffer | sine |
| smp_low_in_calibration | <= 0 | ns | 0 | 0 | 0 | 0 | extracted core, switches and buffer | ramp |
| supply_step | <= 1 | LSB | 0 | 1 | 0 | 0 | extracted core, switches and buffer | pstep |
| trim_range | >= 25 | mV | 30.66 | 26.31 | 29.62 | 34.7 | extracted core | trimdac |
| trim_step | >= 1.8, <= 2.2 | mV | 2.044 |  |  |  | extracted core | trimdac |
| vcm_stability | >= 60 | deg | 86.07 | 90.35 | 87.01 | 83.96 | extracted switches and buffer | vcmloop |

Simulation time of each bench in the same run, the total elapsed time that ngspice prints (rusage all) at the end of each run. Every run is one thread on one core, and the runs of the sine bench run side by side.

| Bench | ngspice runs | minutes, all runs | longest run, minutes |
| --- | --- | --- | --- |
| bgramp | 1 | 11.2 | 11.2 |
| bgtrim | 4 | 40.0 | 16.9 |
| hold | 4 | 6.5 | 2.0 |
| modelramp | 4 | 49.9 | 12.7 |
| noise | 1 | 0.0 | 0.0 |
| pstep | 4 | 14.3 | 3.7 |
| ramp | 4 | 23.1 | 6.1 |
| sine | 8 | 105.3 | 13.5 |
| trim | 80 | 137.0 | 2.0 |
| trimdac | 4 | 3.7 | 1.2 |
| vcmloop | 4 | 0.6 | 0.2 |

Wall time of each command bench that prints its own (wall_seconds), from start to its figures. It holds the block runs for the model's parameters and the Icarus or OpenROAD runs, and counts ngspice runs again that the table above lists.

| Bench | runs | minutes, all runs | longest run, minutes |
| --- | --- | --- | --- |
| bgtrim | 2 | 40.0 | 21.4 |
| flow | 1 | 4.9 | 4.9 |
| logic | 1 | 1.8 | 1.8 |
| model | 4 | 8.8 | 2.4 |
| modeldrift | 4 | 15.2 | 4.1 |
| modelramp | 4 | 49.9 | 12.7 |

<!-- end of results -->

## Getting started

The project needs the `signoff` command of this machine, ngspice 45 with the Icarus co-simulation
library, Icarus Verilog, KLayout 0.30 with the kit's PCells, Yosys with slang, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, Tcl 8.6 with tcllib, gnuplot (Debian's gnuplot-nox) and
the IHP SG13G2 kit under `$PDK_ROOT`. `signoff` is the project's sign-off: its last line is
SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, and only SIGNOFF PASS is signed off. Items that are
not met yet are listed in `signoff/pending`, which `signoff run` reads.

Convert the 8-point ramp at the typical corner (builds the controller and the core's GDS, and runs
the whole converter on transistors with the extracted core):

    apt-get install -y make tcl tcllib && make tt

Run the tests of the measurement scripts:

    make test

Run one bench at one corner, for example the model's sine, the background trim or the flow:

    make sim BENCH=model CORNER=ss_hot
    make sim BENCH=bgtrim CORNER=tt
    make sim BENCH=flow

Draw the comparator core, the top switch and the VCM buffer, and render their pictures:

    make layout layout-png

Write the README's and the datasheet's tables and the datasheet's curves from a whole run:

    make docs RUN=build/signoff/esker LABEL="the run of commit 1234567"

The sweeps outside CI are make targets whose results are recorded in `doc/crossings.md`:
`make crossings`, `make trimdac-mismatch`, `make drift`, `make coldtrim`, `make warmtrim`,
`make bgtrim-cold`, `make transitions`, `make transitions-cm` and `make vref-impedance`.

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
| `bench/` | ngspice decks, and the Tcl scripts that run and measure them (`bench/lib/`) |
| `layout/` | one KLayout script a drawn block (comparator core, top switch, VCM buffer), and the one that renders them |
| `signoff/` | the configurations, the locked rows and the pending list |
| `tests/` | tcltest tests of the measurement scripts, planted faults in `tests/faults/`, and inputs of the testbenches in `tests/cases/` |
| `doc/` | the datasheet with its curves, design notes, the design review, the recorded sweeps, and the scripts that write the tables and curves |
