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

 TOPP, TOPN -[esker_comp: esker_preamp (NMOS pair, rppd loads, two trim banks)
              -> esker_latch (StrongArm, NOR SR latch), clocked by CLK]- CMP

 esker_ctrl (SystemVerilog): CLK RST_N CMP -> SMP SMPT DP<9:0> DN<9:0> TP<15:0> TN<15:0>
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
the search rounds. CAL_DONE rises 27 cycles after the first clock edge after reset release, and the
code stays on the TRIM pins.

## Results

All figures are from the schematic (every block on transistors with the kit's models), made by
a whole `signoff run signoff/esker.toml` on this machine (the runs are listed by bench name).
No figure is from an extracted layout or from the model yet, because the core is not drawn and
the model is not built.

| Row | Limit | tt | ss_hot | ss_cold | ff_cold | Bench |
| --- | --- | --- | --- | --- | --- | --- |
| 8-point ramp, error from the endpoint line (LSB) | <= 2 | 0 | 0 | 0 | 0 | ramp |
| calibration length after reset release (cycles) | <= 40 | 27.92 | 27.92 | 27.92 | 27.92 | ramp |
| AVDD current converting at 1 MS/s (uA) | <= 300 at tt | 66.3 | 59.4 | 52.5 | 78.7 | ramp |
| SMP high between reset release and CAL_DONE (ns) | 0 | 0 | 0 | 0 | 0 | ramp |
| residual offset after trim, worst of 20 seeds (mV) | <= 1.5 | 1.07 | 0.83 | 1.30 | 1.05 | trim |
| offset before trim, largest of 20 seeds (mV) | printed | 13.3 | 15.3 | 13.4 | 13.3 | trim |
| code shift for a 60 mV AVDD step (LSB) | <= 1 | 0 | 0 | 0 | 0 | pstep |
| comparator noise, estimate from .noise (uV rms) | <= 400 at ss_hot | 165 | 204 | | | noise |
| ENOB of a near-Nyquist sine on transistors (bits) | >= 9.3 at tt | 10.02 | | | | sine |
| trim range, smaller sign (mV) | >= 25 | 30.6 | 26.2 | 29.5 | 34.6 | trimdac |
| mean trim step (mV) | 1.8..2.2 at tt | 2.04 | 1.75 | 1.97 | 2.31 | trimdac |
| largest single trim step (mV) | printed | 2.07 | 1.86 | 2.06 | 2.39 | trimdac |
| VCM loop phase margin, no load and both tops on (deg) | >= 60 | 86.2, 89.7 | 90.5, 93.5 | 87.3, 91.9 | 84.1, 87.9 | vcmloop |
| held sample after a full-scale input jump at the hold time (LSB) | <= 0.5 | 0.004 | 0.004 | 0.002 | 0.003 | hold |

The noise figure at tt comes from `signoff sim signoff/esker.toml noise --corner tt`, because
the row is judged at ss_hot only. The ENOB figure comes from `signoff sim signoff/esker.toml sine
--corner tt` on the netlist before the last grading of the trim units. The residual offsets at
ss_hot come from `signoff sim signoff/esker.toml trim --corner ss_hot` with the trim bench's final
settings, and those of the other corners from the whole run with a 2 ns step limit in that bench.
The stretch row of 0.8 mV residual offset is missed at every corner. The model rows (ENOB on the
model, agreement with the transistor ramp), the controller's bench, reset test and flow, and the
area of the drawn core are not built yet, and are listed in `signoff/pending`.

A whole `signoff run` took 2559 s (43 minutes) of wall time on 8 cores, most of it in the 80 runs
of the trim bench and the 8 sine segments.

## Getting started

The project needs the `signoff` command of this machine, ngspice 45 with the Icarus co-simulation
library, Icarus Verilog, Tcl 8.6 with tcllib, and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff`
is the project's sign-off: its last line is SIGNOFF PASS, OPEN, PARTIAL, FAIL or ERROR, and only
SIGNOFF PASS is signed off. Items that are not met yet are listed in `signoff/pending`, which
`signoff run` reads.

Convert the 8-point ramp at the typical corner (installs the Debian packages, builds the
controller and runs the whole converter on transistors):

    apt-get install -y make tcl tcllib && make tt

Run the tests of the measurement scripts:

    apt-get install -y make tcl tcllib && make test

`bash .ci/run` installs what it uses, builds everything, runs the tests and then `signoff run` on
each configuration in `signoff/`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| `analog/` | one SPICE subcircuit a block, and `esker_adc.spice`, the analog top |
| `rtl/` | the controller and its wrapper for ngspice's d_cosim |
| `bench/` | ngspice decks, and the Tcl scripts that measure their output (`bench/lib/`) |
| `signoff/` | the configuration, the locked rows and the pending list |
| `tests/` | tcltest tests of the measurement scripts, and planted faults in `tests/faults/` |
| `doc/` | design notes and the design review |
