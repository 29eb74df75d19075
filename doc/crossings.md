# Crossings and recorded sweeps

The locked corners of the esker-trim specification (tt, ss_hot, ss_cold and ff_cold) tie process,
supply, temperature and passives together. The runs recorded here take the blocks and the
converter to the combinations that those corners leave out, to the edges of the input and VCM
common-mode ranges, and through two mismatch sweeps that CI does not make: the spread of the trim
steps and the drift of the trimmed offset when the die warms up after power-up.

Every figure in this document is from the schematic (every block on transistors with the kit's
models and estimated wire loads, simulated in ngspice with `--schematic`, so the drawn comparator
core is not in these runs), except the second run of the clocked trim at 0 C and the two background-
trim runs, which simulate the extracted core as CI does. None is from the model. The analog circuit
is the one of commit 071a07d (latch clock enable) up to the redesign of the top switch and the VCM
buffer. The sections on the top switch, the transitions, the VREF source resistance and the second
run of `trim_cm` were made on that redesign (commit 5fd8152, or the commit named there) and say
which blocks were extracted. The other sections were not rerun on it. The warm trim was run with the
controller and benches of commit aec8db6, and the sample-enable delay on the same circuit. The runs were made on this machine with at
most three simulations at a time, and every command below is the one that made the figures under it.
The runs before those used the simulator options of their time, abstol 0.1 nA; the sign-off
configuration has set 1 nA since (Design notes, "Converter transients slow near the input rails"),
so a run of these targets now uses 1 nA, as the newer runs did. The trim units were strengthened
in commit fbddc46 (0.70 um long, 10 nm wider). The block benches at the crossings, the trim-step
mismatch sweep and the background trim at the cold corners were run on that commit, and every other
section is of the units of 0.72 um. The make targets `crossings`,
`trimdac-mismatch`, `drift`, `coldtrim`, `warmtrim` and `bgtrim-cold` repeat them, and leave the run
folders under `build/`.

## Configurations

`bench/crossings/crossings.toml`, `bench/drift.toml` and `bench/warmtrim.toml` include the sign-off
configuration, so they simulate the same cells, SPICE options and benches, and add their own
corners, benches and rows. They lie outside `signoff/`, so CI does not run them. Their rows are
judged by `signoff sim` like the locked ones, and gate nothing.

| Corner | Process | AVDD (V) | Temperature (C) | rppd and cap_cmim |
| --- | --- | --- | --- | --- |
| ss_cold_fast_rc | ss | 1.08 | 0 | bcs |
| ss_hot_fast_rc | ss | 1.08 | 110 | bcs |
| ff_hot_low_slow_rc | ff | 1.08 | 110 | wcs |
| ff_hot_low_fast_rc | ff | 1.08 | 110 | bcs |
| ff_hot_high | ff | 1.32 | 110 | bcs |

VREF is 1.0 V and the controller's supply equals AVDD at every corner, as in the locked ones.

| Bench | Deck | What it adds |
| --- | --- | --- |
| `droop` | `bench/crossings/droop.spice` | one DAC side, its top switch, the VCM buffer and the comparator, as in `hold`; the top plate is held at the first trial's level for a whole conversion |
| `ramp_cm` | `bench/crossings/ramp_cm.spice` | the 8-point ramp of `ramp` with the input common mode `vic` and a VCM offset `vcm_shift` as parameters |
| `trim_cm` | `bench/crossings/trim_cm.spice` | the trim bench, with the comparator common mode moved after the search to its value during conversion |
| `trimdac_mismatch` | `bench/trimdac.spice` | the `trimdac` deck under a row of 30 mismatch samples |
| `drift` | `bench/drift.spice` | the core alone, trimmed by DC trip sweeps at the power-up temperature, then held at 0 and 110 C |
| `tgsw_leak` | `bench/crossings/tgsw_leak.spice` | one operating point of every candidate size of the top switch's devices: ron with the gate on, leak with it off |
| `droop_switch` | `bench/droop.spice` | the `droop` row's bench of the top switch's own configuration, at the crossings |
| `pedestal` | `bench/crossings/pedestal.spice` | both DAC sides and both top switches, still inputs on code levels, the differential step of the top plates when the switches open |
| `transitions` | `bench/crossings/transitions.spice` | the converter from power-up, with inputs in steps of 1/8 LSB across the transitions near both ends and at mid-scale, and the input common mode `vic` as a parameter |

The ramp's inputs are moved by one bench source under both input sources, so the differential
ramp is unchanged. The VCM offset is a bench source between the VCM buffer and the top switches,
in a copy of the analog top written into the deck. The product's top, `analog/esker_adc.spice`,
is not changed.

## Block benches at the crossings

Each block's shortest bench was run once at each crossing, on the circuit of commit fbddc46 (trim
units of 0.70 um, present top switch and VCM buffer):

    signoff sim --schematic -j 3 bench/crossings/crossings.toml trimdac noise vcmloop hold \
        --corner ss_cold_fast_rc,ss_hot_fast_rc,ff_hot_low_slow_rc,ff_hot_low_fast_rc,ff_hot_high \
        --out build/crossings/blocks

| Figure | Bench | Row | ss_cold_fast_rc | ss_hot_fast_rc | ff_hot_low_slow_rc | ff_hot_low_fast_rc | ff_hot_high |
| --- | --- | --- | --- | --- | --- | --- | --- |
| trim range, smaller sign (mV) | trimdac | trim_range and trim_range_fast_rc, at least 25 | 28.95 | 25.77 | 34.45 | 32.46 | 29.20 |
| mean trim step (mV) | trimdac | trim_step, 1.8 to 2.2 at tt only | 1.930 | 1.718 | 2.296 | 2.164 | 1.947 |
| largest trim step (mV) | trimdac | printed | 2.019 | 1.822 | 2.355 | 2.203 | 1.979 |
| half unit's shift, bank p (mV) | trimdac | printed | 1.147 | 1.004 | 1.332 | 1.248 | 1.073 |
| comparator noise, estimate from .noise (uV rms) | noise | comparator_noise, at most 400 at ss_hot | 151.0 | 216.2 | 228.6 | 238.5 | 219.1 |
| VCM loop phase margin, lowest of no load and both tops on, start-up leg off and on (deg) | vcmloop | vcm_stability, at least 60 | 86.4 | 90.2 | 89.2 | 89.4 | 86.4 |
| VCM loop unity-gain frequency, no load and both tops on, leg off (MHz) | vcmloop | printed | 1.39, 0.80 | 1.03, 0.58 | 0.94, 0.53 | 1.25, 0.71 | 1.33, 0.76 |
| held sample after a full-scale jump at the hold time, smaller and larger of inputs 0 V and 1 V (LSB) | hold | input_hold, at most 0.5 | 0.0001, 0.0005 | 0.0026, 0.0026 | 0.067, 0.070 | 0.069, 0.070 | 0.046, 0.046 |

Every block works at every crossing, and every row that holds at all corners is met, trim_range
among them at ss_hot_fast_rc (25.77 mV on the schematic, 25.84 mV on the extracted core in
`signoff sim bench/crossings/crossings.toml trimdac --corner ss_hot_fast_rc`). On the units of
0.72 um that crossing gave 24.86 mV on the extracted core and 24.79 mV on the schematic, under the
row (Design notes, section Trim range under 25 mV at ss and 110 C with fast passives). `signoff
sim` reports trim_step as missed at ss_hot_fast_rc (1.718 mV) and ff_hot_low_slow_rc (2.296 mV)
because `--corner` replaces each row's corners, but that row is judged at tt only. It is the one
reason that the command ends with a non-zero status. The largest step stays under the 2.6 mV budget
at every crossing, and the half unit lies between 0.55 and 0.59 of the mean step. The noise figure
is an estimate from `.noise`, as the bench states. The command took 295 CPU seconds.

## Top-plate droop of the first switch

The `hold` bench compares two runs whose top plates sit at the same level, so a leak that is the
same in both cancels. The `droop` bench measures the leak itself. It samples a still input on one
DAC side (0 V, which puts the top plate about 0.46 V above VCM at the first trial, and 1 V, which
puts it about 0.47 V below), and takes the change of the top plate against VCM from the f5
decision to the f14 decision, 562.5 ns later. One LSB is 1.953 mV at the top plate. In a real
conversion the top plates move towards the comparator's common mode after the first trials, so
this is an upper bound of the charge lost in one conversion.

    signoff sim --schematic -j 1 bench/crossings/crossings.toml droop \
        --corner tt,ss_hot,ss_cold,ff_cold,ss_cold_fast_rc,ff_hot_low_slow_rc,ff_hot_low_fast_rc,ff_hot_high \
        --out build/crossings/droop_currents

The currents are taken at the f14 decision and are positive into the top plate. Zero-volt
sources split the top plate between the top switch, the array and the comparator's input.

| Corner | Top plate above VCM: droop (LSB) | switch current (nA) | comparator current (nA) | Top plate below VCM: droop (LSB) | switch current (nA) | comparator current (nA) |
| --- | --- | --- | --- | --- | --- | --- |
| tt | -0.036 | -0.15 | -0.09 | -0.0005 | 0.05 | 0.02 |
| ss_hot | 0.012 | -1.40 | -0.03 | 0.223 | 1.69 | -0.02 |
| ss_cold | 0.050 | -0.04 | -0.02 | 0.012 | 0.01 | 0.00 |
| ff_cold | -0.158 | -0.40 | -0.19 | 0.013 | 0.27 | 0.07 |
| ss_cold_fast_rc | -0.030 | -0.04 | -0.02 | -0.016 | 0.01 | 0.00 |
| ff_hot_low_slow_rc | -6.44 | -48.8 | 0.49 | 0.269 | 2.65 | 0.04 |
| ff_hot_low_fast_rc | -6.67 | -41.3 | 0.57 | 0.346 | 2.62 | 0.03 |
| ff_hot_high | -0.153 | -0.38 | -0.49 | 0.446 | 3.29 | 0.14 |

At ff with AVDD at 1.08 V and 110 C the top plate above VCM loses 6.4 to 6.7 LSB over the
conversion, and 41 to 49 nA leave it through the top switch. It sits at about 1.06 V, only 20 mV
under the gate of the off PMOS of the top switch, which is at AVDD. At AVDD 1.32 V (ff_hot_high)
the same gate is 0.26 V above the top plate, and the loss is 0.15 LSB. The fast and hot corner
at low supply, not the one at high supply, is the worst case for the top switches.

The converter ramp at that corner gives exact codes (next section), but its inputs sit at code
centres, half an LSB from the nearest transitions, so it cannot show a loss under half an LSB. The
`transitions` bench, with inputs in 1/8 LSB steps across transitions near both ends and at
mid-scale, shows the loss: with this switch the end transitions at ff, 1.08 V, 110 C move away from
mid-scale by 1.125 to 1.25 LSB against the mid-scale one (section Transitions near the ends and at
mid-scale, First top switch). The switch was then redesigned (section Top switch against its leak).


## Top switch against its leak

The off top switch leaks in weak inversion, and its leak and its on-conductance scale together
with width, so only the channel length or a stack can trade one against the other. The
`tgsw_leak` deck holds every size in one operating point. Its ron is read in the run at ss_cold
(gate on, both sides at 0.6 V) and its leak in the runs at ff, 1.08 V, 110 C (gate and body at
the off level, side A at 0.6 V, side B at a first-trial level and at the end of the top plate's
range). Each width is chosen for the first design's PMOS ron of 1.73 kOhm. The leak at 1.73 kOhm
is the leak scaled by ron / 1.73 kOhm, which removes what is left of the width error. The two
fast and hot crossings give the same figures, because the deck has no resistor or capacitor.

    signoff sim --schematic -j 2 bench/crossings/crossings.toml tgsw_leak \
        --corner ss_cold,ff_hot_low_slow_rc,ff_hot_low_fast_rc --out build/crossings/tgsw_leak

| Device | L (um) | W (um) | ron at ss_cold (kOhm) | Leak, B at 1.07 or 0.13 V (nA) | Leak, B at 1.12 or 0.08 V (nA) | Leak at 1.73 kOhm (nA) | Leak at 1.73 kOhm, range end (nA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| PMOS | 0.13 | 26 | 1.735 | 81.1 | 289.7 | 81.2 | 290.1 |
| PMOS | 0.18 | 22.2 | 1.738 | 30.7 | 117.5 | 30.8 | 117.8 |
| PMOS | 0.25 | 23.3 | 1.739 | 20.3 | 82.1 | 20.4 | 82.3 |
| PMOS | 0.35 | 26.8 | 1.751 | 16.7 | 69.9 | 16.8 | 70.6 |
| PMOS | 0.5 | 33.1 | 1.741 | 15.5 | 67.1 | 15.6 | 67.4 |
| PMOS | 0.7 | 42.2 | 1.736 | 15.2 | 66.8 | 15.2 | 66.9 |
| PMOS | 1.0 | 56.3 | 1.741 | 15.1 | 67.0 | 15.1 | 67.3 |
| PMOS, two in series | 0.5 | 2 x 66.2 | 1.741 | 15.4 | 67.0 | 15.4 | 67.3 |
| NMOS | 0.13 | 166 | 1.785 | 22.3 | 83.2 | 23.0 | 85.7 |
| NMOS | 0.18 | 41.9 | 1.926 | 11.0 | 43.9 | 12.3 | 48.8 |
| NMOS | 0.25 | 19.6 | 1.711 | 8.40 | 34.6 | 8.30 | 34.2 |
| NMOS | 0.35 | 11.5 | 1.825 | 6.99 | 29.4 | 7.36 | 31.0 |
| NMOS | 0.5 | 11.0 | 1.764 | 7.30 | 31.1 | 7.43 | 31.7 |
| NMOS | 0.7 | 11.5 | 1.766 | 7.64 | 32.9 | 7.79 | 33.5 |
| NMOS | 1.0 | 12.9 | 1.780 | 8.18 | 35.3 | 8.40 | 36.0 |
| NMOS, two in series | 0.35 | 2 x 23 | 1.825 | 5.11 | 20.9 | 5.38 | 22.0 |

Away from the short-channel roll-off the PMOS leak at equal ron falls by a factor of 5.2 and
stops falling at 0.5 um. The NMOS is at its least at 0.35 um, where its gate area for a given ron
is also least. A PMOS stack gains nothing, since the node between the two devices settles only
about 30 mV below the top plate. An NMOS stack gains 27 %, at four times the gate area, and a
dummy of four times the area adds more gate current than that to a low top plate (below).

The switch is therefore a PMOS of 10.7/0.5 um and an NMOS of 8.3/0.35 um, each of two fingers,
with dummies of 5.35/0.5 um and 4.15/0.35 um. The NMOS carries about two thirds of the
conductance at ss_cold. That split makes the leaks at the two ends of the range equal, because
the PMOS leaks only into a high top plate and the NMOS only into a low one. The gate drivers
keep their ratio of width to gate load (NMOS 1.8, 2.6, 1.1 and 0.85 um, each PMOS twice its
NMOS).

| Switch | ron at ss_cold (kOhm) | Leak, B at 1.07 V (nA) | 1.12 V (nA) | 0.13 V (nA) | 0.08 V (nA) |
| --- | --- | --- | --- | --- | --- |
| First design (26/0.13 um PMOS, 4/0.13 um NMOS) | 1.706 | 81.8 | 290.7 | 2.61 | 4.04 |
| Present design | 1.885 | 5.76 | 22.6 | 6.47 | 21.1 |

### Droop of one top plate

The `droop` bench holds one Ct (cap_cmim 38.7 x 38.7 um, about 2.25 pF) with the switch alone.
Side A is fed from 0.6 VREF through 25 Ohm. The switch opens at the f4 edge, then Ct's bottom
plate steps so that the top plate lands on a first-trial level (1.07 or 0.13 V) or on an end of
its range (1.12 or 0.08 V). The droop is the change of the top plate from the f5 decision to the
f14 decision, in LSB of 1.953 mV. The switch current is taken at f14 and is positive into the
top plate. The first design was run from its own schematic in a copy of the configuration.

    signoff sim --schematic -j 2 bench/crossings/crossings.toml droop_switch \
        --corner tt,ss_hot,ss_cold,ff_cold,ss_cold_fast_rc,ff_hot_low_slow_rc,ff_hot_low_fast_rc,ff_hot_high \
        --out build/crossings/droop_switch

| Corner | 1.07 V: droop (LSB) | switch (nA) | 0.13 V: droop (LSB) | switch (nA) | 1.12 V: droop (LSB) | 0.08 V: droop (LSB) | First design, 1.07 V (LSB) | 0.13 V (LSB) | 1.12 V (LSB) | 0.08 V (LSB) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.020 | -0.16 | 0.051 | 0.40 | 0.02 | 0.08 | 0.020 | 0.007 | 0.03 | 0.01 |
| ss_hot | 0.067 | -0.57 | 0.127 | 1.09 | 0.27 | 0.27 | 0.236 | 0.196 | 0.92 | 0.21 |
| ss_cold | 0.005 | -0.05 | 0.005 | 0.04 | 0.01 | 0.01 | 0.005 | 0.001 | 0.01 | 0.00 |
| ff_cold | 0.055 | -0.39 | 0.310 | 2.18 | 0.07 | 0.41 | 0.058 | 0.040 | 0.07 | 0.05 |
| ss_cold_fast_rc | 0.006 | -0.04 | 0.006 | 0.04 | 0.01 | 0.01 | 0.006 | 0.001 | 0.01 | 0.00 |
| ff_hot_low_slow_rc | 0.712 | -6.02 | 0.818 | 6.92 | 2.62 | 2.59 | 8.46 | 0.315 | 19.6 | 0.51 |
| ff_hot_low_fast_rc | 0.802 | -5.53 | 0.943 | 6.51 | 2.89 | 2.91 | 9.42 | 0.378 | 21.1 | 0.61 |
| ff_hot_high | 0.067 | -0.47 | 1.415 | 9.76 | 0.09 | 3.48 | 0.060 | 0.499 | 0.18 | 0.75 |

At the first-trial levels the present switch loses at most 0.94 LSB at ff, 1.08 V, 110 C, against
9.4 LSB before. At the ends of the range the same corner loses 2.6 to 2.9 LSB, against a budget
of 1.5 LSB. No length and no stack in the sweep meets both that and ron <= 2 kOhm. At 2 kOhm
with the best split of conductance between the two devices, the end-of-range leak is about
19 nA, about 2.3 LSB. The case stays open.

A low top plate loses more than before wherever AVDD is 1.32 V (ff_cold 0.31 LSB, ff_hot_high
1.42 LSB at 0.13 V). Most of it is gate current of the NMOS dummy, which is on through the hold
with 1.2 V across its oxide. It is 2.3 nA at ff_cold and 4.7 nA at ff_hot_high for 4.15/0.35 um,
against 0.2 and 0.4 nA for the first 2/0.13 um dummy. ff_hot_high is not among the corners of
the droop budget.

On the extracted switch in its own configuration (`signoff/esker_tgsw.toml`, DRC, LVS and the
droop row at tt, ss_hot, ss_cold, ff_cold and ff_hot_low_fast_rc) the worst droop is 0.904 LSB
at ff_hot_low_fast_rc.

    signoff run signoff/esker_tgsw.toml

### Droop inside the converter

The converter's own droop bench (`bench/crossings/droop.spice`, above) was run again with the
present switch and with the present VCM buffer. Its figure is the top plate against VCM, and VCM
itself now moves by up to 0.6 LSB over the conversion as the buffer recovers from the sampling
kick. The columns "top plate" give the change of the top plate alone, from a copy of the bench
that also measures VCM.

    signoff sim --schematic -j 2 bench/crossings/crossings.toml droop \
        --corner tt,ss_hot,ss_cold,ff_cold,ss_cold_fast_rc,ff_hot_low_slow_rc,ff_hot_low_fast_rc,ff_hot_high \
        --out build/crossings/droop_currents

| Corner | Above VCM: droop (LSB) | top plate (LSB) | switch (nA) | Below VCM: droop (LSB) | top plate (LSB) | switch (nA) | First design, above: top plate (LSB) | switch (nA) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.439 | -0.043 | -0.15 | -0.088 | 0.049 | 0.38 | -0.043 | -0.15 |
| ss_hot | 0.455 | -0.052 | -0.47 | 0.048 | 0.123 | 1.05 | -0.189 | -1.66 |
| ss_cold | 0.450 | -0.022 | -0.04 | -0.048 | 0.003 | 0.04 | -0.022 | -0.04 |
| ff_cold | 0.366 | -0.072 | -0.39 | 0.079 | 0.296 | 2.05 | -0.075 | -0.40 |
| ss_cold_fast_rc | 0.510 | -0.001 | -0.04 | -0.038 | 0.007 | 0.04 | -0.001 | -0.04 |
| ff_hot_low_slow_rc | -0.200 | -0.709 | -5.06 | 0.360 | 0.699 | 5.89 | -7.30 | -53.3 |
| ff_hot_low_fast_rc | -0.176 | -0.758 | -4.31 | 0.465 | 0.785 | 5.52 | -7.56 | -45.7 |
| ff_hot_high | 0.359 | -0.141 | -0.45 | 0.845 | 1.131 | 7.89 | -0.140 | -0.40 |

### On-resistance and pedestal

The switch's ron at VCM at ss, 1.08 V, 0 C is 1.885 kOhm (the `ron_kohm_switch` line of the
sweep above), under the 2 kOhm budget. The first design had 1.706 kOhm.

The `pedestal` bench holds both DAC arrays and both switches as in the analog top, with VCM from
0.6 VREF through 25 Ohm. Each still input sits exactly on a code level (codes 1023, 512, 768 and
1, differential +FS, zero, +FS/2 and -FS) and the drivers take that code, with its complement on
the N side. The bottom plates end where they sampled, so with ideal switches the top plates
return to VCM. The pedestal is the change of the differential top-plate voltage from just before
SMPT falls to the f5 decision.

    signoff sim --schematic -j 2 bench/crossings/crossings.toml pedestal \
        --corner tt,ss_hot,ss_cold,ff_cold,ff_hot_low_slow_rc,ff_hot_low_fast_rc,ff_hot_high \
        --out build/crossings/pedestal

| Corner | +FS (mV) | zero (mV) | +FS/2 (mV) | -FS (mV) | Common-mode step (mV) |
| --- | --- | --- | --- | --- | --- |
| tt | 0.0064 | 0.0003 | 0.0182 | 0.0064 | 0.14 to 0.17 |
| ss_hot | 0.0071 | 0.0005 | 0.0079 | 0.0071 | 0.10 to 0.13 |
| ss_cold | 0.0045 | 0.0004 | 0.0061 | 0.0045 | 0.08 to 0.12 |
| ff_cold | 0.0045 | 0.0001 | 0.0153 | 0.0044 | 0.20 to 0.21 |
| ff_hot_low_slow_rc | 0.0117 | 0.0002 | 0.0284 | 0.0117 | 0.16 |
| ff_hot_low_fast_rc | 0.0113 | 0.0003 | 0.0284 | 0.0113 | 0.16 to 0.17 |
| ff_hot_high | 0.0117 | 0.0005 | 0.0192 | 0.0117 | 0.19 to 0.21 |

The differential pedestal is at most 0.028 mV, under the 0.1 mV budget. The first design gave
0.0086 mV at tt and 0.0279 mV at ff_hot_low_fast_rc, with a common-mode step of -0.31 and
-0.25 mV.


## Converter ramp at the edges of the common-mode ranges

The converter was run from power-up through calibration and the 8-point ramp with the input
common mode at 0.475 and 0.525 V and VCM 10 mV off either way, at ss_cold and ff_cold, with a
reference run at 0.5 V and VCM nominal. The common mode of the comparator during conversion is
VCM + k (VREF/2 - Vic). It is printed as `top_cm_v`, 2 ns before the last trial of the fourth
conversion.

    signoff sim --schematic -j 3 bench/crossings/crossings.toml ramp_cm --out build/crossings/ramp_cm

| Corner | VCM offset (mV) | Vic (V) | top_cm_v (V) | TRIM | Codes | inl_lsb |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold | -10 | 0.475 | 0.610 | 0 | 64 192 320 448 576 704 832 960 | 0 |
| ss_cold | -10 | 0.525 | 0.562 | 0 | 64 192 320 448 576 704 832 960 | 0 |
| ss_cold | +10 | 0.475 | 0.630 | 16 | 64 192 320 448 576 704 832 960 | 0 |
| ss_cold | +10 | 0.525 | 0.582 | 16 | 64 192 320 448 576 704 832 960 | 0 |
| ss_cold | 0 | 0.5 | 0.596 | 0 | 64 192 320 448 576 704 832 960 | 0 |
| ff_cold | -10 | 0.475 | 0.619 | 0 | 64 192 320 448 576 704 832 960 | 0 |
| ff_cold | -10 | 0.525 | 0.572 | 0 | 64 192 320 448 576 704 832 960 | 0 |
| ff_cold | +10 | 0.475 | 0.639 | 0 | 64 192 320 448 576 704 832 960 | 0 |
| ff_cold | +10 | 0.525 | 0.592 | 0 | 64 192 320 448 576 704 832 960 | 0 |
| ff_cold | 0 | 0.5 | 0.606 | 0 | 64 192 320 448 576 704 832 960 | 0 |
| ff_hot_low_slow_rc | 0 | 0.5 | | | 64 192 320 448 576 704 832 960 | 0 |
| ff_hot_low_fast_rc | 0 | 0.5 | | | 64 192 320 448 576 704 832 960 | 0 |
| ff_hot_high | 0 | 0.5 | 0.609 | 16 | 64 192 320 448 576 704 832 960 | 0 |

The three rows at the fast and hot crossings come from runs of one corner each (run folders
`build/crossings/ramp_ff_hot_low_slow_rc`, `ramp_ff_hot_low_fast_rc` and `ramp_ff_hot_high`),
of the form `signoff sim --schematic -j 1 bench/crossings/crossings.toml ramp_cm --corner
ff_hot_low_slow_rc --at vic=0.5 --at vcm_shift=0.0`. Their codes are read from codes.txt.

The runs at Vic 0.525 V stopped at the bench's 60-minute limit the first time, while a whole
sign-off run shared the machine, which makes one ngspice run about three times slower. Each was
made again alone, one run at a time, for example

    signoff sim --schematic -j 1 bench/crossings/crossings.toml ramp_cm --corner ss_cold --at vic=0.525 \
        --at vcm_shift=0.01 --out build/crossings/ramp_cm_rerun9

and the rows above come from those runs: ff_cold with VCM 10 mV low (`ramp_cm_rerun6`, 3779 CPU
seconds), ss_cold nominal (`ramp_cm_rerun7`, 1745 s) and ff_hot_high (`ramp_ff_hot_high`, 1304 s) on
the circuit of commit 8032c73, and ss_cold and ff_cold with VCM 10 mV high (`ramp_cm_rerun9`, 4005
s, and `ramp_cm_rerun10`, 5081 s) on the same circuit with the controller's reset synchroniser of
commit 98c55a4. A ramp at Vic 0.525 V takes five to six times the CPU of one at the locked corners,
because the transient takes short steps around each decision there.

The ramp at ss_cold with input common mode 0.55 V and VCM nominal, the case in which a
converter run stopped with 'timestep too small' before the latch clock enable, ran through with
exact codes, in a run of this form:

    signoff sim --schematic bench/crossings/crossings.toml ramp_cm --corner ss_cold --at vic=0.55 --at vcm_shift=0.0 \
        --out build/crossings/ramp_cm_high

| Corner | VCM offset (mV) | Vic (V) | top_cm_v (V) | TRIM | Codes | inl_lsb |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 0 | 0.55 | 0.548 | 16 | 64 192 320 448 576 704 832 960 | 0 |

## Transitions near the ends and at mid-scale

The `transitions` bench (`bench/crossings/transitions.spice`) runs the whole converter from
power-up through calibration, as the ramp does, with the background loop off. It then converts
77 inputs. The first repeats one point of the low window, and the other 76 step in 1/8 LSB
across three code transitions: 7|8 near the bottom end, 511|512 at mid-scale and 1015|1016
near the top end. Each input is held until 5 ns after its sampling edge and then jumps to the
opposite full scale, as in the ramp. `esker::transitions::plan` in
`bench/lib/transitions.tcl` sets the points and writes the deck's two input sources.

| Window | Transition | From (LSB) | To (LSB) | Points |
| --- | --- | --- | --- | --- |
| low | 7\|8 | -1.75 | +1.75 | 28 |
| mid | 511\|512 | -0.75 | +1.75 | 20 |
| high | 1015\|1016 | -0.75 | +2.75 | 28 |

Positions are given against the ideal transition, floor(512 (1 + Vd / VREF)), in LSB of the
differential input. Every point sits in the middle of its step, and a window is wider than one
LSB, so it holds the neighbouring transitions as well. `bench/transitions_post.tcl` takes each
transition's position as the window start plus the number of points whose code lies below the
transition, times the step, which is exact to half a step. Codes that turn back along a window,
that skip a code between two neighbouring points (a lost sample lands at the opposite end of the
range), or a window whose transition lies outside it, fail the run with the point named. The
figures are printed in LSB.

| Figure | Meaning |
| --- | --- |
| low_lsb, mid_lsb, high_lsb | deviation of each transition from its ideal position |
| low_shift_lsb | low_lsb - mid_lsb, positive when the low end transition lies toward mid-scale |
| high_shift_lsb | mid_lsb - high_lsb, positive when the high end transition lies toward mid-scale |
| end_shift_lsb | the larger magnitude of the two shifts |
| gain_error_lsb | span from 7\|8 to 1015\|1016 less the ideal 1008 LSB, negative when the ends lie closer together |
| first_code_change | code of the first conversion after calibration less the code of the same input in the low window |

A resolution of 1/8 LSB in each position leaves up to 1/8 LSB in a shift. The bench holds the
row end_transitions (end_shift_lsb at most 0.25 LSB at ff_hot_low_slow_rc and
ff_hot_low_fast_rc), judged on the extracted core, which is what CI simulates for the converter
benches:

    make transitions

### Drawn top switch

The top switch with long channels, the VCM buffer and the comparator core from their layouts
(commit 5fd8152), the DAC from its schematic:

    signoff sim -j 2 bench/crossings/crossings.toml transitions \
        --corner ff_hot_low_slow_rc,ff_hot_low_fast_rc --out build/crossings/transitions_ff
    signoff sim bench/crossings/crossings.toml transitions --corner tt --at rref=2 \
        --out build/sweeps/vref_a

| Corner | low_lsb | mid_lsb | high_lsb | low_shift_lsb | high_shift_lsb | end_shift_lsb | gain_error_lsb | first_code_change |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | +0.500 | +0.375 | +0.500 | +0.125 | -0.125 | 0.125 | 0.000 | 0 |
| ff_hot_low_slow_rc | +0.375 | +0.375 | +0.500 | 0.000 | -0.125 | 0.125 | +0.125 | 0 |
| ff_hot_low_fast_rc | +0.375 | +0.375 | +0.625 | 0.000 | -0.250 | 0.250 | +0.250 | 0 |

end_transitions is met at both crossings, at ff_hot_low_fast_rc with no margin left at the
bench's resolution. Every window is monotonic, with one code per LSB.

### Input common mode at the ends of its range

Both input sources of the deck stand on one common source, which moves the input common mode from
0.5 V to the bench parameter `vic` and leaves the differential input alone, as in `ramp_cm`. The
deck has no VCM offset, so VCM is at its nominal value in these runs. The bench was run at ff,
1.08 V, 110 C with `vic` at 0.475 and 0.525 V, on commit 4bbe16a with the comparator core, the top
switch and the VCM buffer extracted and the DAC from its schematic:

    make transitions-cm

The target runs `signoff sim -j 3 bench/crossings/crossings.toml transitions --corner
ff_hot_low_slow_rc,ff_hot_low_fast_rc --at vic=0.475,0.525 --out build/crossings/transitions_cm`
and lists each run's figures and codes. The rows at 0.5 V were run again on the same commit, and
give the figures of the runs on commit 5fd8152 above:

    signoff sim -j 2 bench/crossings/crossings.toml transitions \
        --corner ff_hot_low_slow_rc,ff_hot_low_fast_rc --out build/crossings/transitions_ff

| Corner | vic (V) | low_lsb | mid_lsb | high_lsb | low_shift_lsb | high_shift_lsb | end_shift_lsb | gain_error_lsb | first_code_change |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ff_hot_low_slow_rc | 0.475 | +0.375 | +0.375 | +0.500 | 0.000 | -0.125 | 0.125 | +0.125 | 0 |
| ff_hot_low_slow_rc | 0.5 | +0.375 | +0.375 | +0.500 | 0.000 | -0.125 | 0.125 | +0.125 | 0 |
| ff_hot_low_slow_rc | 0.525 | +0.250 | +0.375 | +0.625 | -0.125 | -0.250 | 0.250 | +0.375 | 0 |
| ff_hot_low_fast_rc | 0.475 | +0.375 | +0.375 | +0.500 | 0.000 | -0.125 | 0.125 | +0.125 | 0 |
| ff_hot_low_fast_rc | 0.5 | +0.375 | +0.375 | +0.625 | 0.000 | -0.250 | 0.250 | +0.250 | 0 |
| ff_hot_low_fast_rc | 0.525 | +0.250 | +0.375 | +0.625 | -0.125 | -0.250 | 0.250 | +0.375 | 0 |

Every run ran through, every window is monotonic with one code per LSB, and end_transitions is
met in all four runs at the limits. At the common-mode limits the end transitions move by at most
one step of the bench (1/8 LSB) against `vic` 0.5 V. At 0.475 V they lie where they lie at 0.5 V,
except 1015|1016 at ff_hot_low_fast_rc, which comes 1/8 LSB closer to mid-scale. At 0.525 V
7|8 lies 1/8 LSB further from mid-scale at both crossings, and 1015|1016 1/8 LSB further at
ff_hot_low_slow_rc, so the end shift is 0.25 LSB at both crossings, the limit of end_transitions
with no margin at the bench's resolution. Both ends then lie away from mid-scale, so the codes
near both ends move toward it, as the leak of the top plates does. The mid-scale transition stays
at +0.375 LSB, and no first conversion changes its code. A top plate held alone at the end of its
range for a whole conversion, with the input common mode and VCM both at their limits, loses 2.6
to 2.9 LSB (section Droop of one top plate). A loss of that size does not show in these codes,
whose VCM is nominal.

### Locked corners

The bench was run at `vic` 0.5 V at the three locked corners other than tt, on commit 4bbe16a with
the same extracted blocks. The tt row is a run of the same commit, which gives the figures of the
run on commit 5fd8152 above.

    signoff sim -j 3 bench/crossings/crossings.toml transitions --corner ss_hot,ss_cold,ff_cold \
        --out build/crossings/transitions_locked
    signoff sim bench/crossings/crossings.toml transitions --corner tt --out build/crossings/transitions_tt

| Corner | vic (V) | low_lsb | mid_lsb | high_lsb | low_shift_lsb | high_shift_lsb | end_shift_lsb | gain_error_lsb | first_code_change |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 0.5 | +0.500 | +0.375 | +0.500 | +0.125 | -0.125 | 0.125 | 0.000 | 0 |
| ss_hot | 0.5 | -0.500 | -0.500 | -0.500 | 0.000 | 0.000 | 0.000 | 0.000 | 0 |
| ss_cold | 0.5 | +0.375 | +0.250 | +0.250 | +0.125 | 0.000 | 0.125 | -0.125 | 0 |
| ff_cold | 0.5 | +0.375 | +0.500 | +0.500 | -0.125 | 0.000 | 0.125 | +0.125 | 0 |

At every locked corner the end shift is at most 0.125 LSB, one step of the bench, the span is
within 1/8 LSB of its ideal, every window is monotonic with one code per LSB, and no first
conversion changes its code. At ss_hot all three transitions lie half an LSB below their ideal
positions, one LSB below their place at tt, and the ends keep their place against mid-scale. That
leaves a quarter of an LSB between the transitions 511|512 and 1015|1016 and the starts of their
windows.

### First top switch

The same conversions with the top switch of commit a5c2b1c (minimum length, schematic), the
comparator core extracted, were run with the earlier windows of the bench: 76 conversions in
1/8 LSB steps from -1.25 to +2.25 LSB around 7|8, -1.25 to +1.25 around 511|512 and -2.25 to
+1.25 around 1015|1016, with no separate first conversion. The configuration included
`bench/crossings/crossings.toml`, added the bench, and replaced the schematic of esker_tgsw by
that commit's.

    signoff sim CONFIG transitions --corner tt
    signoff sim -j 2 CONFIG transitions --corner ff_hot_low_slow_rc,ff_hot_low_fast_rc

Their figures were taken from codes.txt by `esker::transitions::position`, with the first
conversion left out of the low window. At both fast and hot corners 1015|1016 lay above the
top of its window, so the high end is given by 1014|1015, the transition below it.

| Corner | low_lsb | mid_lsb | high_lsb | low_shift_lsb | high_shift_lsb | end_shift_lsb | gain_error_lsb | First conversion |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| tt | +0.500 | +0.375 | +0.500 | +0.125 | -0.125 | 0.125 | 0.000 | 6, as the next point |
| ff_hot_low_slow_rc | -0.750 | +0.375 | +1.500 (1014\|1015) | -1.125 | -1.125 | 1.125 | +2.250 | 8, where the next two points give 7 |
| ff_hot_low_fast_rc | -0.750 | +0.375 | +1.625 (1014\|1015) | -1.125 | -1.250 | 1.250 | +2.375 | 8, where the next two points give 7 |

With the first switch both end transitions move away from mid-scale by 1.125 to 1.25 LSB against
the mid-scale one, so the codes near both ends move toward mid-scale. The leak pulls the top
plate that sits away from VCM back toward it during the conversion and shrinks the residue that
the later trials resolve. The shifts are negative in the sign of the figures above. The first
conversion after calibration read one code high at both corners, 0.44 LSB or more off its
transition. The drawn switch removes both effects.

### Transitions against their ideal positions

Every transition sits about half an LSB above its ideal position at tt and at the crossings,
511|512 at +0.375 LSB and its neighbours at +0.5 LSB, and between +0.25 and +0.5 LSB at ss_cold
and ff_cold. At ss_hot every transition sits half an LSB below its ideal position (section
Locked corners). The offset is the residual of the power-up trim of the sample without mismatch,
which lies near a rounding point at several corners. The 8-point ramp's inputs sat half an LSB
above the ideal transitions, within 1/16 LSB of a transition at tt, ss_hot and ff_cold, so its codes
there could move by one on any small shift. They now sit 15/16 LSB above the ideal transitions,
0.31 to 0.56 LSB from the nearest measured one at every locked corner, and so does the input of
the supply-step bench.

## VREF source resistance

The ramp and the transitions bench were run at tt with VREF fed through 2, 50, 200 and 1000 ohm
(`rref`, the bench parameter of `bench/converter.spice`), on the extracted comparator core, top
switch and VCM buffer. `bench/vref_impedance.tcl` reads the run folders and makes the table.

    make vref-impedance

The table was made from runs of the same benches, by `bench/vref_impedance.tcl` over their
folders: the ramps with `signoff sim signoff/esker.toml ramp --corner tt --at rref=...` and the
transitions with `signoff sim bench/crossings/crossings.toml transitions --corner tt --at rref=...`,
on commit 5fd8152.

| VREF source (ohm) | Ramp codes | Against 64 192 320 448 576 704 832 960 | inl_lsb | gain_error_lsb | end_shift_lsb |
| --- | --- | --- | --- | --- | --- |
| 2 | 64 192 320 447 576 704 832 960 | +0 +0 +0 -1 +0 +0 +0 +0 | 1.000 | +0.000 | 0.125 |
| 50 | 63 191 319 447 576 704 832 960 | -1 -1 -1 -1 +0 +0 +0 +0 | 0.429 | -0.750 | 0.500 |
| 200 | 62 191 319 447 576 704 833 961 | -2 -1 -1 -1 +0 +0 +1 +1 | 0.571 | not measured: transition 8 lies above its window (the highest code is 7) | not measured |
| 1000 | 57 186 316 446 577 707 837 967 | -7 -6 -4 -2 +1 +3 +5 +7 | 1.000 | not measured: transition 8 lies above its window (the highest code is 4) | not measured |

At 200 and 1000 ohm the transition 7|8 lay above the bench's window, so those runs give no
transition figures and the bench failed there, as it must. The ramp codes show what happens. The
reference drops under the DAC's switching current, so the codes move outward from mid-scale, by
at most one code at 50 ohm, two at 200 ohm and seven at 1000 ohm (about 1.6 % of gain). The
ramp's end-point INL stays within 1 LSB at every resistance, and at 2 ohm its one code off is the
ramp input at 448 lying within 1/16 LSB of a transition (section Transitions against their
ideal positions). A VREF source of up to 50 ohm keeps the gain error under 1 LSB, and a higher
source impedance shows mainly as gain error.

| Command | CPU (s) |
| --- | --- |
| transitions, first switch, tt | 1527 |
| transitions, first switch, ff_hot_low_slow_rc and ff_hot_low_fast_rc | 2765 |
| transitions, drawn switch, ff_hot_low_slow_rc and ff_hot_low_fast_rc | 3903 |
| transitions, drawn switch, tt, rref 2 ohm | 2064 |
| transitions, drawn switch, tt, rref 50, 200 and 1000 ohm | 5611 |
| ramp, tt, rref 50, 200 and 1000 ohm | 726 |

## Trim found at VCM, offset at the common mode of conversion

The `trim_cm` bench finds the trim with both comparator inputs on VCM, as the controller does at
power-up, and then moves both top plates by 0.96 (VREF/2 - Vic) before the two offset ramps. The
fine ramp that measures the residual has steps of 0.235 mV, and the coarse ramp that measures the
offset before trim has steps of 2 mV, so a figure has half a step of resolution. The run took the
nominal sample and five mismatch samples, at input common modes of 0.475, 0.5 and 0.525 V.

    signoff sim --schematic -j 3 bench/crossings/crossings.toml trim_cm --out build/crossings/trim_cm

| Corner | Sample | TRIM | Offset before trim at Vic 0.5 V (mV) | Residual at Vic 0.475 V (mV) | Residual at Vic 0.5 V (mV) | Residual at Vic 0.525 V (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold | nominal | 0 | 0.57 | -0.11 | -0.12 | 0.10 |
| ss_cold | 1 | 16 | -1.42 | -0.82 | -0.59 | -0.60 |
| ss_cold | 2 | 2 | 4.57 | 0.59 | 0.58 | 0.57 |
| ss_cold | 3 | 1 | 0.58 | -0.59 | -0.59 | -0.84 |
| ss_cold | 4 | 17 | -1.42 | 0.83 | 0.82 | 0.81 |
| ss_cold | 5 | 1 | 2.57 | 0.36 | 0.35 | 0.34 |
| ff_cold | nominal | 0 | 0.71 | -0.10 | -0.10 | -0.10 |
| ff_cold | 1 | 16 | -1.29 | -0.81 | -0.81 | -0.81 |
| ff_cold | 2 | 2 | 4.71 | -0.58 | -0.58 | -0.58 |
| ff_cold | 3 | 0 | 0.71 | 0.84 | 0.84 | 0.84 |
| ff_cold | 4 | 16 | -1.29 | -1.28 | -1.28 | -1.28 |
| ff_cold | 5 | 1 | 2.71 | 0.13 | 0.13 | 0.13 |

The comparator's common mode during the offset ramps was 0.620, 0.596 and 0.572 V at
ss_cold and 0.630, 0.606 and 0.582 V at ff_cold for the nominal sample. Every residual
meets the 1.5 mV of offset_after_trim (worst 1.28 mV, ff_cold sample 4, at every common mode).
At ff_cold no residual moves by a step of the fine ramp between the three common modes. At
ss_cold the nominal sample and two mismatch samples move by one step (0.235 mV) at one end of the
range. The trim found at VCM therefore holds at the common mode of conversion to within about
0.25 mV. Note that every nominal and mismatch sample here ends with a magnitude of at most 2, so
the extra gate capacitance of a strongly trimmed bank on one top plate (design review, R6) is not
exercised.

### With the drawn top switch and VCM buffer

The same bench was run again on commit 5fd8152, where the trim search runs with the VCM buffer's
start-up leg on and the offset ramps with it off, and where the comparator core, the top switches
and the VCM buffer are simulated from their extracted layouts:

    signoff sim -j 3 bench/crossings/crossings.toml trim_cm --out build/crossings/trim_cm

| Corner | Sample | TRIM | Offset before trim at Vic 0.5 V (mV) | Residual at Vic 0.475 V (mV) | Residual at Vic 0.5 V (mV) | Residual at Vic 0.525 V (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| ss_cold | nominal | 16 | -1.43 | -0.59 | -0.59 | -0.59 |
| ss_cold | 1 | 19 | -5.42 | -0.59 | -0.59 | -0.59 |
| ss_cold | 2 | 2 | 4.57 | 0.35 | 0.35 | 0.35 |
| ss_cold | 3 | 2 | 4.58 | 0.82 | 0.82 | 0.59 |
| ss_cold | 4 | 1 | 0.57 | -0.59 | -0.59 | -0.59 |
| ss_cold | 5 | 2 | 2.58 | -0.83 | -0.83 | -0.82 |
| ff_cold | nominal | 16 | -1.29 | -0.81 | -0.81 | -0.81 |
| ff_cold | 1 | 19 | -5.29 | 0.37 | 0.37 | 0.37 |
| ff_cold | 2 | 1 | 2.71 | 0.84 | 0.84 | 0.84 |
| ff_cold | 3 | 2 | 4.71 | -0.81 | -0.81 | -0.81 |
| ff_cold | 4 | 0 | 0.71 | 0.60 | 0.60 | 0.60 |
| ff_cold | 5 | 1 | 2.71 | 0.60 | 0.60 | 0.60 |

Every residual meets the 1.5 mV of offset_after_trim (worst 0.84 mV, ff_cold sample 2). Across the
three common modes no residual moves by more than 0.24 mV (ss_cold sample 3), one step of the fine
ramp. The trim found at VCM with the start-up leg on therefore still holds at the common mode of
conversion with the leg off. The run took 8210 CPU seconds. The offsets before trim are read on the
coarse ramp of 2 mV steps, and the mismatch samples draw over the drawn blocks' devices as well, so
a sample here is not the sample of the same number in the table above.

## Trim-step mismatch

The `trimdac` deck was run over 30 mismatch samples at tt. Its log prints the 30 steps (bank p
units 1 to 15, then bank n units 1 to 15), and `bench/trimdac_mismatch.tcl` reads them from every
log and gives the spread of each step over the samples, the largest and smallest step and every
step that does not move the trip point in the trim direction. A log without its figures, a cut
or garbled table, or a missing log fails the script.

    signoff sim --schematic -j 3 bench/crossings/crossings.toml trimdac_mismatch --corner tt \
        --out build/sweeps/trimdac_mismatch
    tclsh bench/trimdac_mismatch.tcl -count 30 build/sweeps/trimdac_mismatch/spec/trimdac_mismatch/tt_sample_*/run.log

| Unit | Bank p mean (mV) | Bank p sigma (mV) | Bank n mean (mV) | Bank n sigma (mV) |
| --- | --- | --- | --- | --- |
| 1 | 2.083 | 0.254 | 2.140 | 0.296 |
| 2 | 2.156 | 0.294 | 2.159 | 0.235 |
| 3 | 2.097 | 0.306 | 2.145 | 0.236 |
| 4 | 2.081 | 0.219 | 2.109 | 0.296 |
| 5 | 2.197 | 0.302 | 2.104 | 0.426 |
| 6 | 2.140 | 0.306 | 2.035 | 0.227 |
| 7 | 2.128 | 0.273 | 2.177 | 0.314 |
| 8 | 2.113 | 0.271 | 2.157 | 0.330 |
| 9 | 2.081 | 0.225 | 2.013 | 0.197 |
| 10 | 2.129 | 0.274 | 2.108 | 0.274 |
| 11 | 2.235 | 0.300 | 2.103 | 0.276 |
| 12 | 2.123 | 0.204 | 2.075 | 0.277 |
| 13 | 2.101 | 0.261 | 2.081 | 0.255 |
| 14 | 2.060 | 0.230 | 2.064 | 0.221 |
| 15 | 2.072 | 0.248 | 2.074 | 0.232 |

| Figure | Value | Where |
| --- | --- | --- |
| mean step over all units and samples | 2.111 mV | |
| spread of a single step, mean of the 30 | 0.269 mV | |
| spread of a single step, largest | 0.426 mV | bank n unit 5 |
| largest step | 3.160 mV | sample 16, bank n unit 8 |
| smallest step | 1.398 mV | sample 17, bank n unit 6 |
| samples with a step over 2.6 mV | 17 of 30 | |
| banks that are not monotonic | 0 of 60 | |

The run is of the units of 0.70 um, on commit fbddc46 (Design notes, section Trim range under 25
mV at ss and 110 C with fast passives). Every bank of every sample is monotonic, with the smallest
step at 1.40 mV, so the trim units meet that part of the budget. The spread of one step is 0.27 mV
on average, but one unit (bank n unit 5) reaches 0.43 mV against the 0.4 mV budget. The largest
step of a sample exceeds the 2.6 mV budget in 17 of the 30 samples and reaches 3.16 mV. The units
of 0.72 um gave 0.41 mV, 3.06 mV and 12 of 30 samples in the same sweep. The half unit rounds only
to half of the step at hand, so a sample whose search ends next to a large step keeps a residual
of more than 1.3 mV (half of 2.6 mV), close to the 1.5 mV of the offset_after_trim row. The
`drift` bench shows such a case below (sample 14, 1.53 mV at 0 C).

A fourth design, with a shorter half unit that leaves its gate area to units 0.77 um long, gave a
largest spread of 0.386 mV in the same sweep, but its half unit tracked the units far worse over
the corners, so it was not kept (Design notes, section Step spread a unit over the 0.4 mV budget).

## Offset drift after power-up

The trim is found once at power-up, and the die may then warm to 110 C. The `drift` bench follows
the controller's search with DC trip sweeps of the preamplifier on the core alone (EN high, CLK
held low). The sign comes from the trip point at code 0. Bits 3 to 0 of the magnitude are then
set in turn and each is kept if the preamplifier still reads the first polarity at zero input,
with the other bank's half unit on during the search and off at the end, as in the controller.
With that code held, the trip point is found at 0 C and at 110 C, and once more at the power-up
temperature, which must give the first value again (the sample keeps its mismatch through the
changes of temperature). The drift is the larger change of the trip point from its value at the
power-up temperature. The latch's own offset, divided by the preamplifier's gain, is not in
these DC figures.

    signoff sim --schematic -j 3 bench/drift.toml drift --out build/sweeps/drift

| Sample | TRIM, power-up 0 C | trip at 0 C (mV) | trip at 110 C (mV) | drift (mV) | TRIM, power-up 27 C | trip at 27 C (mV) | trip at 0 C (mV) | trip at 110 C (mV) | drift (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 17 | 0.05 | -0.18 | 0.24 | 17 | -0.03 | 0.05 | -0.18 | 0.16 |
| 2 | 18 | 0.44 | -0.68 | 1.12 | 18 | 0.10 | 0.44 | -0.68 | 0.78 |
| 3 | 2 | -0.31 | 0.30 | 0.61 | 2 | -0.12 | -0.31 | 0.30 | 0.42 |
| 4 | 1 | -0.44 | -0.27 | 0.17 | 1 | -0.38 | -0.44 | -0.27 | 0.11 |
| 5 | 18 | 0.17 | -0.62 | 0.79 | 18 | -0.08 | 0.17 | -0.62 | 0.54 |
| 6 | 18 | 0.91 | -0.12 | 1.04 | 18 | 0.60 | 0.91 | -0.12 | 0.73 |
| 7 | 16 | -0.86 | -0.29 | 0.57 | 16 | -0.70 | -0.86 | -0.29 | 0.41 |
| 8 | 1 | 0.47 | -0.12 | 0.59 | 1 | 0.33 | 0.47 | -0.12 | 0.45 |
| 9 | 19 | -0.20 | -3.38 | 3.19 | 19 | -1.09 | -0.20 | -3.38 | 2.29 |
| 10 | 19 | -1.11 | -2.14 | 1.03 | 20 | 0.78 | 1.23 | -0.23 | 1.01 |
| 11 | 18 | -0.03 | -1.36 | 1.32 | 18 | -0.42 | -0.03 | -1.36 | 0.93 |
| 12 | 16 | -0.51 | -0.00 | 0.50 | 16 | -0.37 | -0.51 | -0.00 | 0.37 |
| 13 | 0 | 0.69 | 0.88 | 0.19 | 0 | 0.74 | 0.69 | 0.88 | 0.13 |
| 14 | 2 | 1.53 | 2.67 | 1.14 | 3 | -0.66 | -1.16 | 0.51 | 1.17 |
| 15 | 17 | 0.27 | -0.14 | 0.42 | 17 | 0.14 | 0.27 | -0.14 | 0.28 |
| 16 | 16 | -0.00 | -0.02 | 0.01 | 16 | -0.00 | -0.00 | -0.02 | 0.01 |
| 17 | 2 | -0.41 | 1.36 | 1.77 | 2 | 0.09 | -0.41 | 1.36 | 1.27 |
| 18 | 4 | 0.72 | 1.92 | 1.19 | 4 | 1.11 | 0.72 | 1.92 | 0.80 |
| 19 | 2 | -0.31 | 0.44 | 0.75 | 2 | -0.07 | -0.31 | 0.44 | 0.51 |
| 20 | 3 | 0.08 | 1.24 | 1.16 | 3 | 0.44 | 0.08 | 1.24 | 0.79 |

TRIM is the code on the TRIM<4:0> pins: the sign in bit 4 (1 selects bank n, which moves the
trip point up) and the magnitude in bits 3 to 0. A trip point is the differential input at which
the preamplifier's outputs cross.

| Power-up temperature | Worst drift | Sample | Samples over half an LSB (0.98 mV) |
| --- | --- | --- | --- |
| 0 C | 3.19 mV (1.63 LSB) | 9, TRIM 19 | 9 of 20 |
| 27 C | 2.29 mV (1.17 LSB) | 9, TRIM 19 | 4 of 20 |

The worst drift is 3.19 mV, 1.6 LSB, for a code found at 0 C and held at 110 C. With a power-up at 0
C, 9 of the 20 samples drift by more than half an LSB, and with a power-up at 27 C, 4 do. The drift
does not follow the code: sample 9 (magnitude 3) drifts most, while sample 18 (magnitude 4) drifts
1.19 mV, so most of it is the sample's own offset moving with temperature rather than the change of
the trim step. A drift above half an LSB is the case that the architecture names for the background
trim between conversions.

The DC search also leaves sample 14 at 1.53 mV after trim at 0 C (TRIM 2, offset before trim
6.10 mV). Its trial of magnitude 3, with the half unit on, crossed zero, which takes a third step
of more than 1.53 mV plus the half unit, about 2.6 mV. The same sample trimmed at 27 C ends at
0.66 mV with TRIM 3.

## Clocked trim with power-up at 0 C

The `trim` bench of CI (core, controller, VCM buffer and top switches, with the controller's
clocked search and the latch) was run at tt with the temperature set to 0 C, over the 20 mismatch
samples, once on the schematic core and once on the extracted core. The two netlists order their
devices differently, so their mismatch samples are two different sets of 20.

    signoff sim --schematic -j 3 signoff/esker.toml trim --corner tt --at temp=0 --samples 20 \
        --out build/sweeps/coldtrim_schematic
    signoff sim -j 3 signoff/esker.toml trim --corner tt --at temp=0 --samples 20 \
        --out build/sweeps/coldtrim_extracted

| Sample | TRIM, schematic | before trim (mV) | after trim (mV) | TRIM, extracted | before trim (mV) | after trim (mV) |
| --- | --- | --- | --- | --- | --- | --- |
| 1 | 16 | 1.32 | 0.81 | 0 | 0.68 | 0.83 |
| 2 | 2 | 4.68 | 0.11 | 16 | 1.32 | 0.58 |
| 3 | 0 | 0.68 | 1.07 | 20 | 7.32 | 0.83 |
| 4 | 16 | 1.32 | 1.05 | 0 | 0.68 | 0.60 |
| 5 | 1 | 2.68 | 0.60 | 2 | 2.68 | 0.58 |
| 6 | 1 | 2.68 | 0.36 | 17 | 1.32 | 0.11 |
| 7 | 20 | 11.32 | 1.05 | 0 | 0.68 | 1.30 |
| 8 | 19 | 7.32 | 0.36 | 19 | 5.32 | 0.60 |
| 9 | 21 | 11.32 | 0.36 | 17 | 3.32 | 0.58 |
| 10 | 5 | 8.68 | 0.81 | 18 | 5.32 | 0.81 |
| 11 | 1 | 0.68 | 1.05 | 17 | 1.32 | 0.36 |
| 12 | 1 | 2.68 | 0.11 | 17 | 3.32 | 0.34 |
| 13 | 3 | 8.68 | 1.30 | 19 | 5.32 | 0.83 |
| 14 | 16 | 0.68 | 0.11 | 17 | 1.32 | 0.83 |
| 15 | 3 | 6.68 | 0.13 | 1 | 0.68 | 0.34 |
| 16 | 17 | 1.32 | 0.13 | 17 | 3.32 | 0.81 |
| 17 | 1 | 0.68 | 0.34 | 2 | 2.68 | 0.34 |
| 18 | 0 | 0.68 | 0.60 | 18 | 3.32 | 0.83 |
| 19 | 19 | 5.32 | 0.36 | 19 | 7.32 | 0.58 |
| 20 | 18 | 7.32 | 1.52 | 2 | 4.68 | 0.36 |

On the extracted core, the netlist with which CI judges offset_after_trim, the worst residual
is 1.30 mV (sample 7), within the 1.5 mV of the row. On the schematic core one sample of the 20
keeps 1.52 mV (sample 20, TRIM 18), so over the two runs 39 of 40 samples are within the row
after a power-up at 0 C. The bench reads the offset with a fine ramp of about 0.24 mV a step, so
every value is known to that step. The DC search of the `drift` bench, which leaves out the latch
and the clock, gives 1.53 mV for its sample 14 (previous section).

## Background trim at 110 C from a power-up at 0 C

Each of 20 mismatch samples at tt, on the extracted core, is trimmed by the power-up search at
0 C (the `trim` deck), and its code is then loaded by TRIM_LD at 110 C with BG_EN high
(`bgtrim` deck, 66 frames). The trip point is read on the stopped comparator with the loaded
code before the loop starts, and with the final code at the end. Both runs of a sample use the
same seed and the same instances in the same order, so they draw the same mismatch: two
separate runs of the trim deck for sample 3 gave the same code and the same offsets before and
after trim to 0.1 uV, and the loop deck at 0 C with that code read +0.84 mV against the trim
deck's +0.83 mV.

    make warmtrim

The command runs `signoff sim -j 3 bench/warmtrim.toml warmtrim --corner tt --at temp=110
--samples 20`, which took 12883 CPU seconds. Trip points are in mV, signed, and the drift is the
trip at 110 C less the trip at 0 C with the same code. Codes are TRIM<4:0> with the signed level
in parentheses.

| Sample | Power-up code | Offset before trim, 0 C | Trip after power-up, 0 C | Trip with the loaded code, 110 C | Drift | Final code | Trip after the loop, 110 C | Frames to settle |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 0 (0) | 0.68 | +0.83 | +0.12 | -0.71 | 0 (0) | +0.14 | 0 |
| 2 | 16 (0) | 1.32 | -0.58 | -0.82 | -0.24 | 0 (0) | -0.80 | 0 |
| 3 | 20 (+4) | 7.32 | +0.83 | -1.13 | -1.96 | 21 (+5) | +1.08 | 16 |
| 4 | 0 (0) | 0.68 | +0.60 | +0.43 | -0.17 | 0 (0) | +0.37 | 0 |
| 5 | 2 (-2) | 2.68 | -0.58 | +0.74 | +1.32 | 2 (-2) | +0.84 | 0 |
| 6 | 17 (+1) | 1.32 | -0.11 | -0.51 | -0.40 | 17 (+1) | -0.33 | 0 |
| 7 | 0 (0) | 0.68 | +1.30 | +1.06 | -0.25 | 0 (0) | +1.08 | 0 |
| 8 | 19 (+3) | 5.32 | +0.60 | -1.44 | -2.04 | 20 (+4) | +0.84 | 16 |
| 9 | 17 (+1) | 3.32 | -0.58 | -0.82 | -0.24 | 17 (+1) | -0.80 | 0 |
| 10 | 18 (+2) | 5.32 | -0.81 | -2.38 | -1.57 | 19 (+3) | -0.80 | 16 |
| 11 | 17 (+1) | 1.32 | +0.36 | -0.82 | -1.18 | 18 (+2) | +0.84 | 16 |
| 12 | 17 (+1) | 3.32 | -0.34 | -1.44 | -1.10 | 18 (+2) | +0.61 | 16 |
| 13 | 19 (+3) | 5.32 | +0.83 | -0.51 | -1.34 | 19 (+3) | -0.57 | 0 |
| 14 | 17 (+1) | 1.32 | +0.83 | +0.43 | -0.40 | 17 (+1) | +0.37 | 0 |
| 15 | 1 (-1) | 0.68 | -0.34 | -0.51 | -0.16 | 1 (-1) | -0.33 | 0 |
| 16 | 17 (+1) | 3.32 | -0.81 | -1.13 | -0.32 | 18 (+2) | +0.61 | 16 |
| 17 | 2 (-2) | 2.68 | -0.34 | -0.19 | +0.15 | 2 (-2) | -0.10 | 0 |
| 18 | 18 (+2) | 3.32 | +0.83 | -0.19 | -1.03 | 18 (+2) | -0.10 | 0 |
| 19 | 19 (+3) | 7.32 | -0.58 | -2.07 | -1.49 | 20 (+4) | -0.10 | 16 |
| 20 | 2 (-2) | 4.68 | +0.36 | +1.68 | +1.32 | 3 (-3) | -0.57 | 16 |

The worst residual with the loaded code is 2.38 mV (sample 10) and after the loop 1.08 mV (samples 3
and 7), so every sample ends within 1.5 mV. Six samples (8, 10, 12, 16, 19 and 20) come within half
an LSB (0.98 mV) only because the loop moves their code. Eight samples need one step, each made 16
frames after CAL_DONE, and no sample changes its code in its last 32 frames. Samples 3 and 11 sat
just past the lower edge of their hold region (-1.13 and -0.82 mV) and end just inside the upper
edge of the next code's (+1.08 and +0.84 mV), as the rounding of the power-up search would. The
drift of this set is at most 2.04 mV (sample 8), less than the 3.19 mV of the drift sweep above,
whose samples, schematic core and DC search differ. One power-up search (sample 20) stopped on
numerics during the supply ramp and went through on its rerun at reltol 1e-4.

## Background trim at the cold corners

The `bgtrim` bench loads the code one level off the power-up result, on the side of the power-up
residual, so the loop has to step back across the larger residual. At ss_cold and ff_cold the
nominal sample's trip point after the power-up search lies below zero, so the code is loaded one
level below and the loop steps up. These two corners run outside CI to hold its time, on the
extracted core and the nominal sample, with the rows of the sign-off configuration judged by
`signoff sim`. The run below is of commit fbddc46, the units of 0.70 um, and gave the figures of the run
of commit eef7926 on the units of 0.72 um to the digits of the table.

    make bgtrim-cold

| Corner | Power-up code | Loaded code | Trip with the loaded code (mV) | Frames until back | Final code | Residual after the loop (mV) | Changes in the last 32 frames |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ss_cold | 16 (0) | 1 (-1) | -2.40 | 16 | 0 (0) | 0.584 | 0 |
| ff_cold | 16 (0) | 1 (-1) | -3.32 | 16 | 0 (0) | 0.803 | 0 |

Both meet bg_settle, bg_residual and bg_hold. The target took 1360 CPU seconds, about 10 minutes a
corner. At ff_cold the step from level 0 to -1 is 2.51 mV at the nominal sample (-0.81 against
-3.32 mV), above the 2.2 mV that trim_step allows at tt, where that row is judged.

## Sample-enable delay

The DAC delays the opening of its input switches after SMP falls. The delay from SMP at half
DVDD to the gate of the input switches at half AVDD, on one schematic DAC side loaded by Ct:

    signoff sim --schematic bench/crossings/crossings.toml sample_delay \
        --corner tt,ss_hot,ss_cold,ff_cold,ss_cold_fast_rc,ff_hot_low_slow_rc,ff_hot_low_fast_rc,ff_hot_high

| Corner | tt | ss_hot | ss_cold | ff_cold | ss_cold_fast_rc | ff_hot_low_slow_rc | ff_hot_low_fast_rc | ff_hot_high |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Delay (ns) | 2.08 | 2.83 | 2.96 | 1.57 | 2.30 | 2.41 | 1.81 | 1.62 |

## Findings

- Every block works at the five crossing corners, and every row that holds at every corner is
  met there (block benches). At ss, 1.08 V, 110 C with rppd and cap_cmim at bcs the trim range of
  the units of 0.72 um was 24.86 mV, under its 25 mV; the present units give 25.84 mV.
- With the first top switch (26/0.13 um PMOS) the held top plate lost up to 6.7 LSB over a
  conversion at ff, 1.08 V, 110 C (droop bench, an upper bound), and the end transitions there
  moved away from mid-scale by 1.125 to 1.25 LSB against the mid-scale one, so the codes near
  both ends moved toward mid-scale, while the converter ramp at its code-centre inputs gave exact
  codes. The drawn switch with long channels keeps the droop at the first-trial levels within the
  1.5 LSB of its droop row at every corner and at ff, 1.08 V, 110 C. At the ends of the top
  plate's range it loses 2.6 to 2.9 LSB there, listed in signoff/pending.
- The end transitions lie within 0.125 LSB of the mid-scale one at every locked corner, and
  within 0.25 LSB at ff, 1.08 V, 110 C with Vic 0.475, 0.5 and 0.525 V and VCM nominal, where
  Vic at its limits moves them by at most 1/8 LSB (transitions bench, extracted core, top switch
  and VCM buffer).
- The converter ramp gives exact codes at ss_cold and ff_cold with Vic 0.475 and 0.525 V and
  VCM 10 mV off either way, and at ss_cold with Vic 0.55 V.
- The trim found at VCM holds at the common mode of conversion within one step of the fine
  ramp (0.235 mV).
- Under mismatch every trim bank is monotonic, but one unit's step spread is 0.43 mV against
  the 0.4 mV budget, and the largest step of a sample reaches 3.16 mV (17 of 30 samples have a
  step above 2.6 mV, the budget for the steps without mismatch, which are at most
  2.14 mV at tt).
- The offset drifts by up to 3.19 mV (1.6 LSB) from a power-up at 0 C to 110 C.
- With the background loop, every one of 20 samples trimmed at 0 C ends within 1.08 mV at 110 C
  (2.38 mV before the loop), within 16 frames, with no change in its last 32 frames.
- The DC search leaves one sample at 1.53 mV after trim with a power-up at 0 C, at tt, and the
  clocked search on the schematic core one at 1.52 mV. On the extracted core the worst of 20 is
  1.30 mV.

The step spread of one unit is listed in signoff/pending. The steps over 2.6 mV under mismatch
and the residuals over 1.5 mV at 0 C in the DC search and on the schematic core are listed here
as misses of these recorded runs. The drift has no limit and is stated in the datasheet. The
offset_after_trim row, judged on the extracted core, holds at the locked corners and at tt with a
power-up at 0 C.

## CPU time

CPU time of each command, from `/usr/bin/time` in the make targets or around the command (user
seconds).

| Command | CPU (s) |
| --- | --- |
| block benches at the crossings (`build/crossings/blocks`) | 208 |
| droop at the locked corners (`build/crossings/droop`) | 81 |
| ramp at the common-mode edges (`build/crossings/ramp_cm`, with the three runs stopped at 60 minutes) | 29222 |
| ramp at Vic 0.55 V (`build/crossings/ramp_cm_high`) | 1970 |
| ramps run again alone (`ramp_cm_rerun6`, `rerun7`, `rerun9`, `rerun10`, `ramp_ff_hot_high`) | 15914 |
| trim at the common mode of conversion (`build/crossings/trim_cm`) | 3675 |
| drift (`build/sweeps/drift`) | 276 |
| trim-step mismatch (`build/sweeps/trimdac_mismatch`) | 428 |
| clocked trim at 0 C, schematic core (`build/sweeps/coldtrim_schematic`) | 1259 |
| clocked trim at 0 C, extracted core (`build/sweeps/coldtrim_extracted`) | 1220 |
| warm trim, extracted core (`build/sweeps/warmtrim`) | 12883 |
| background trim at ss_cold and ff_cold, extracted core (`build/sweeps/bgtrim_cold`) | 840 |
| transitions at Vic 0.475 and 0.525 V at ff, 1.08 V, 110 C (`build/crossings/transitions_cm`) | 8999 |
| transitions at Vic 0.5 V at ff, 1.08 V, 110 C (`build/crossings/transitions_ff`) | 4176 |
| transitions at ss_hot, ss_cold and ff_cold (`build/crossings/transitions_locked`) | 7142 |
| transitions at tt (`build/crossings/transitions_tt`) | 2686 |
