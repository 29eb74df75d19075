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
clone of commit fbddc46 with an empty HOME on a machine with 8 cores. The whole of `.ci/run` took
193.3 CPU-minutes (user plus system time) and 30.4 minutes of wall time, within its budgets of 200
CPU-minutes and 35 minutes. All four configurations ended in SIGNOFF PASS: every locked row of esker
was met and every planted fault was caught, and esker_comp, esker_tgsw (the top switch) and
esker_vcm (the VCM buffer) passed their own checks. The stretch row of 0.8 mV residual offset
(offset_after_trim_stretch) is missed at every corner, and the stretch ENOB of the model is met. The
Netlist column gives what each bench simulated: the C-only extractions of the drawn comparator core,
top switches and VCM buffer inside the otherwise schematic converter, the real-number model (with
parameters simulated in the same run from the block netlists), the controller's RTL in Icarus, or
the routed controller. The comparator noise is an estimate from `.noise`, because ngspice has no
periodic noise analysis. The rows of the background loop at ss_cold and ff_cold run outside CI
(`make bgtrim-cold`), and the datasheet gives their figures with their own run.

The drawn blocks' own configurations in the same run:

| Configuration | Checks | Row | Worst figure | Area |
| --- | --- | --- | --- | --- |
| esker_comp | DRC 0 errors, LVS match, layout fault caught | core_trim_range (at least 25 mV) | 27.33 mV | 2827 um2 |
| esker_tgsw | DRC 0 errors, LVS match, layout fault caught | droop (at most 1.5 LSB, four corners and ff, 1.08 V, 110 C) | 0.904 LSB at ff, 1.08 V, 110 C | 221 um2 |
| esker_vcm | DRC 0 errors, LVS match, layout fault caught | vcm_stability (at least 60 deg), vcm_startup (at most 1000 ns) | 83.59 deg at ff_cold, 670 ns at ss_cold | 13932 um2 |

<!-- results: written by doc/results.tcl, do not edit by hand -->

Results of the clean-clone CI run of commit fbddc46, made by doc/results.tcl from its spec/values.csv.

| Row | Limit | Unit | tt | ss_hot | ss_cold | ff_cold | Netlist | Bench |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| avdd_current | <= 300 | uA | 47.83 |  |  |  | extracted core, switches and buffer | ramp |
| bg_hold | <= 0 | changes | 0 | 0 |  |  | extracted core, switches and buffer | bgtrim |
| bg_ramp_changes | <= 0 | changes | 0 |  |  |  | extracted core, switches and buffer | bgramp |
| bg_ramp_inl | <= 2 | LSB | 0 |  |  |  | extracted core, switches and buffer | bgramp |
| bg_residual | <= 1.5 | mV | 0.8059 | 1.068 |  |  | extracted core, switches and buffer | bgtrim |
| bg_settle | <= 40 | frames | 16 | 16 |  |  | extracted core, switches and buffer | bgtrim |
| cal_cycles | <= 40 | cycles | 27.92 | 27.92 | 27.92 | 27.92 | extracted core, switches and buffer | ramp |
| comparator_noise | <= 400 | uV |  | 195.5 |  |  | extracted core | noise |
| core_area | printed | um2 | 2827 |  |  |  | drawn core | esker_comp |
| drift_changes | <= 2 | changes per step | 1 | 0.667 | 1 | 1 | model | modeldrift |
| drift_residual | <= 1.5 | mV | 1.281 | 1.185 | 1.333 | 1.387 | model | modeldrift |
| enob_model | >= 9.3 | bits | 9.826 | 9.822 | 9.858 | 9.834 | model | model |
| enob_model_stretch | >= 9.6 (stretch) | bits | 9.826 | 9.822 | 9.858 | 9.834 | model | model |
| flow_slack_fast | >= 0 | ns | 0.1396 |  |  |  | routed controller | flow |
| flow_slack_slow | >= 0 | ns | 0.4037 |  |  |  | routed controller | flow |
| flow_violations | <= 0 | violations | 0 |  |  |  | routed controller | flow |
| input_hold | <= 0.5 | LSB | 0.0003072 | 0.005632 | 0.002048 | 0.000512 | extracted core, switches and buffer | hold |
| logic_bench | <= 0 | failures | 0 |  |  |  | controller RTL | logic |
| logic_reset | <= 0 | outputs | 0 |  |  |  | controller RTL | logic |
| model_agreement | <= 1 | LSB | 0 | 1 | 0 | 0 | model against the extracted core, switches and buffer | ramp |
| offset_after_trim | <= 1.5 | mV | 1.312 | 1.062 | 1.186 | 1.312 | extracted core, switches and buffer | trim |
| offset_after_trim_stretch | <= 0.8 (stretch) | mV | 1.312 | 1.062 | 1.186 | 1.312 | extracted core, switches and buffer | trim |
| offset_before_trim | printed | mV | 7.499 | 7.5 | 6.5 | 6.499 | extracted core, switches and buffer | trim |
| ramp_inl | <= 2 | LSB | 0 | 0 | 0 | 0 | extracted core, switches and buffer | ramp |
| sine_transistors | >= 9.3 | bits | 9.849 |  |  |  | extracted core, switches and buffer | sine |
| smp_low_in_calibration | <= 0 | ns | 0 | 0 | 0 | 0 | extracted core, switches and buffer | ramp |
| supply_step | <= 1 | LSB | 0 | 0 | 0 | 0 | extracted core, switches and buffer | pstep |
| trim_range | >= 25 | mV | 31.58 | 27.33 | 30.67 | 35.49 | extracted core | trimdac |
| trim_step | >= 1.8, <= 2.2 | mV | 2.105 |  |  |  | extracted core | trimdac |
| vcm_stability | >= 60 | deg | 85.78 | 89.84 | 86.78 | 83.59 | extracted switches and buffer | vcmloop |

The whole of `.ci/run` took 193.3 CPU-minutes (user plus system time, 11506 s and 93 s) and 30.4 minutes of wall time on 8 cores, against budgets of 200 and 35 minutes.

Simulation time of each bench in the same run, from the report that ngspice prints at the end of each run (rusage all). This ngspice counts its analysis and load times as elapsed time, so they hold the wait for a core where runs share the machine; the iterations and timepoints do not depend on the load. The CPU column is the run's user plus system time, which the benches that start ngspice themselves append to its log; signoff starts the plain decks, whose CPU is not measured.

| Bench | ngspice runs | CPU minutes | analysis minutes, all runs | longest run, minutes | iterations, millions | timepoints, thousands | matrix load minutes |
| --- | --- | --- | --- | --- | --- | --- | --- |
| bgramp | 1 | not measured | 6.9 | 6.9 | 0.07 | 23 | 5.8 |
| bgtrim | 4 | 22.3 | 24.0 | 11.3 | 0.57 | 193 | 20.6 |
| hold | 4 | not measured | 0.8 | 0.2 | 0.01 | 3 | 0.6 |
| model | 32 | 4.8 | 4.4 | 0.6 | 0.17 | 42 | 3.8 |
| modeldrift | 32 | 4.6 | 5.8 | 0.8 | 0.17 | 42 | 5.0 |
| noise | 1 | not measured | 0.0 | 0.0 | 0.00 | 0 | 0.0 |
| pstep | 4 | not measured | 13.6 | 3.6 | 0.16 | 50 | 11.5 |
| ramp | 36 | 25.3 | 29.3 | 6.0 | 0.45 | 130 | 24.7 |
| sine | 4 | 40.6 | 45.0 | 11.4 | 0.52 | 165 | 37.9 |
| trim | 82 | 51.2 | 52.2 | 1.2 | 1.40 | 475 | 45.3 |
| trimdac | 4 | not measured | 2.5 | 0.6 | 0.07 | 11 | 2.1 |
| vcmloop | 4 | not measured | 0.1 | 0.0 | 0.00 | 0 | 0.1 |

Wall time of each command bench that prints its own (wall_seconds), from start to its figures. It holds the block runs for the model's parameters and the Icarus or OpenROAD runs, and counts ngspice runs again that the table above lists.

| Bench | runs | minutes, all runs | longest run, minutes |
| --- | --- | --- | --- |
| bgtrim | 2 | 24.1 | 12.2 |
| flow | 1 | 3.7 | 3.7 |
| logic | 1 | 0.9 | 0.9 |
| model | 4 | 6.4 | 1.7 |
| modeldrift | 4 | 10.2 | 3.2 |
| ramp | 4 | 23.2 | 6.0 |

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
