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

Every figure below is from the schematic with the kit's models, at the corner given, made by
`signoff sim signoff/esker.toml BENCH --corner CORNER` on the bench named. No figure here is
from an extracted layout or from the model yet: the core is not drawn and the model is not built.

RESULTS_TABLE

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
