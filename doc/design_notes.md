# Design notes

Each entry is a failure met while designing, with its cause and the fix that the design now carries.
Figures name the run that showed them.

## Comparator

### Latch held one decision
The StrongArm outputs drove the upper devices of the NAND stacks of the SR latch, so their load
depended on the state that the latch held, and the latch showed over 2 mV of hysteresis. Moving the
StrongArm outputs to the grounded lower device of each stack reduced it but did not remove it (next
note).

### Comparator memory from the SR latch
In a 20-sample mismatch run of the `trim` bench at tt, the comparator alternated between 0 and 1
from one decision to the next with a constant input within about 0.3 mV of its trip point, so
majorities near the end of the search were decided by that alternation. The NAND SR latch loaded the
StrongArm outputs through gates whose channel state followed the held decision. Two small inverters
now isolate the StrongArm outputs, and a NOR SR latch follows them. Seed 12 then reads the same
value three times. Over the 20 samples the residual of seed 12 fell from 1.31 to 0.89 mV and that of
seed 14 from 1.49 to 0.91 mV. The worst, 1.51 mV at seed 13, is left by step mismatch (see below).

### Uneven trim steps from the first geometric grading
Unit widths graded from the logarithmic law alone gave steps rising from 2.1 to 2.7 mV across the
code (`trimdac` at tt). Rounds of per-unit width correction from the simulated steps brought the
largest step to 2.07 mV at tt and 2.39 mV at ff_cold, with the units now at 0.72 um.

### Half unit off half a step
A single half unit at minimum width did not track the thermometer units: its shift moved from 0.41
to 0.52 of a step over the corners. It is now two pieces of unit geometry (0.28 um by 0.72 um) in
series behind one tail switch, which shifts the trip point by 1.03 mV at tt against a mean step of
2.04 mV, and stays between 0.499 and 0.507 of a step at every corner (`trimdac`).

### Step mismatch left one sample at 1.51 mV
With units of 0.12 to 0.17 um2 at 0.52 um length, one of 20 samples at tt (seed 13) had a step of
about 2.6 mV, so the half unit no longer rounded it and the residual was 1.51 mV against the row's
1.5 mV (`trim` at tt). The units are now 0.72 um long and 0.18 to 0.23 um2, every width and length
on the 10 nm grid, and a bank with its half unit takes 3.46 um2 of the 3.6 um2 allowed. The spread
of a single step in a 30-seed run of the preamplifier at tt fell from 0.30 to 0.24 mV, and the worst
residual of the 20 samples at tt fell to 1.11 mV.

### Step spread a unit over the 0.4 mV budget
The budget of each trim step's mismatch sigma is 0.4 mV. Three designs of the units were run: widths
graded from the logarithmic law alone (steps 2.1 to 2.7 mV without mismatch), per-unit width
correction from the simulated steps (largest step 2.07 mV at tt without mismatch, units 0.52 um
long), and the units lengthened to 0.72 um at 0.18 to 0.23 um2 (previous note). The last is the
best: in `make trimdac-mismatch` (30 samples at tt, schematic) one unit's step (bank n, unit 5) has
a sigma of 0.41 mV, while the others lie between 0.19 and 0.32 mV (0.26 mV on average) and the same
unit of bank p, of the same geometry, gives 0.29 mV. Every bank is monotonic, and the largest step
of a sample reaches 3.06 mV.

In weak inversion a step's spread is the step times the unit's threshold spread over n kT/q, so only
a larger unit lowers it. A bank with its half unit took 3.46 of the 3.6 um2 that the budget allows
for its gate capacitance, and the half unit held 0.40 um2 of it. A fourth design freed that area:
the half unit was made of two pieces of 0.28 um by 0.45 um, and the units were lengthened to 0.77 um
with widths corrected from the simulated steps, for 3.598 um2 a bank. It met the figure (largest
spread 0.386 mV, bank n unit 5, average 0.25 mV, largest step 3.04 mV, every bank monotonic, same
sweep), but the short half unit no longer tracked the units. Its shift moved from 0.45 of a step at
ss_cold to 0.61 at ff, 1.08 V, 110 C (`trimdac`, schematic, at the locked and crossing corners),
against 0.50 to 0.53 for the present half unit. That moves a rounding point by up to 0.23 mV, ten
times what the smaller spread gains, so the fourth design was not kept. Half units of 0.55 and 0.6
um still spread over 0.11 of a step. The item stays open in the pending list, now with the figure of
the stronger units of the next note.

### Trim range under 25 mV at ss and 110 C with fast passives
The tail current is set from VREF through an rppd, so with rppd at bcs the preamplifier runs at its
highest bias, and a unit's step is smallest at ss and 110 C. There, with cap_cmim at bcs as well,
the range was 24.86 mV on the extracted core against at least 25 mV (row trim_range_fast_rc of the
crossing record, run on commit 8d704e6), while ss_hot with its wcs passives gave 26.31 mV. The
locked corners tie wcs passives to ss, so CI did not show it.

Stronger units are the fix. Widening them at 0.72 um would take a bank past its 3.6 um2, because
10 nm more on each of the 15 units adds 0.11 um2 to 3.55 um2. A shorter unit gains little, because
the kit's reverse short-channel effect makes it weaker per square. The candidates were run as
copies of the preamplifier, each through `trimdac` on the schematic at tt, ss_hot, ss_cold, ff_cold
and the crossing, and two of them through `make trimdac-mismatch` (30 samples at tt):

| Units | Range at the crossing (mV) | Mean step at tt (mV) | Largest step spread at tt (mV) | Gate area of a bank (um2) |
| --- | --- | --- | --- | --- |
| 0.72 um (before) | 24.79 | 2.039 | 0.411 | 3.55 |
| 0.70 um | 24.96 | 2.050 | | 3.45 |
| 0.68 um | 25.12 | 2.060 | | 3.35 |
| 0.66 um | 25.28 | 2.069 | | 3.25 |
| 0.64 um | 25.42 | 2.077 | 0.454 | 3.16 |
| 0.66 um, 10 nm wider | 26.10 | 2.119 | 0.448 | 3.35 |
| 0.70 um, 10 nm wider | 25.77 | 2.100 | 0.426 | 3.56 |

The half units took the units' length in every candidate. At 0.64 um the spread grew by more than a
tenth of the listed 0.41 mV, so that length was not taken. The units are now 0.70 um long with every
width 10 nm larger, which leaves the most margin at the crossing for the least growth of the spread.
On the extracted core (`trimdac` at the five corners, commit fbddc46) the range is 25.84 mV at the
crossing, 27.33 mV at ss_hot and 31.58 mV at tt, where the mean step is 2.105 mV and the largest
2.145 mV. The half unit is 0.56 of the mean step at ff_cold and 0.58 to 0.60 at the other corners.

### Latch noise
The first estimate of the latch's own noise used PSP's cdd, a transcapacitance, as the node
capacitance, and gave 5 mV. With cjd and cgdol, a 2 um latch tail still integrated for only 13 ps
and gave 0.37 mV at the input. The latch now has a 0.6 um tail, a 4 um input pair and 2.2 fF
integration caps, and the preamp is band-limited by 85 fF, which gives 204 uV rms at ss_hot (`noise`
bench).

### Tail headroom at ss_cold
At input common mode 0.565 V and ss_cold the preamp tail sits at 0.105 V, 35 mV below saturation
against a budget of 0.1 V above it. sg13_lv_nmos shows a strong reverse short-channel effect, so the
0.13 um pair has a threshold of 0.45 V there. A longer pair would fix the headroom but would need
trim units of well over 10 um2 a bank at four times its length. The trim rows are met at every
corner with the tail in the linear region, and the converter ramp at ss_cold with the comparator at
its lowest common mode (Vic 0.525 V, VCM 10 mV low, 0.562 V at the comparator) gave exact codes
(crossings record), so the architecture's budget now accepts the tail in the linear region there.

## Comparator layout

The core is drawn by `layout/esker_comp.py`, which reads every device's size and nets from the
schematic. Its first builds met the following, each now fixed in the script.

### Salicide block over the resistor array
A SalBlock cover over the whole rppd array changed what Magic extracted: the loads read as l=17.2
um, w=0.36 um, with 40 nm slivers beside them. Only the pSD and EXTBlock covers remain, drawn across
the 0.04 um gaps that neighbouring pieces at 0.9 um pitch leave.

### Gate pads and via pads below the rules
Gate pads on neighbouring tracks at 0.46 um pitch broke poly and Metal1 spacing, so the track pitch
is 0.48 um with Metal1 pads 0.30 um tall. Via pads on the 0.16 um source and drain strips fell under
the Metal1 minimum area of 0.09 um2, so they are 0.31 um long. Via stacks have a pad on every level
for the end-cap rules, and a multi-finger gate bar runs 0.07 um past its outer contacts (Cnt.g).

### Substrate ties
The ntap1 PCell draws nBuLay, which fails NBL.a at the size used, so the well tie is drawn from
layers. A ptap column that met a rail's tap end-on broke Act.b and pSD.b, so it stops 0.4 um short
and joins on Metal1. In a test cell two AVSS rails that were joined only through taps made LVS
report a device reached only through the substrate, so every rail is joined by metal.

### Stale layout after a failed build
A build that stopped left the previous GDS in place, and the sign-off judged it. `make layout`
removes the GDS before it runs the script.

### Extracted core against the schematic
`signoff run signoff/esker_comp.toml` gives 315 fF of wiring (OUTP 38.9 fF against OUTN 38.5 fF, INP
12.0 fF against INN 12.3 fF). The extracted trim range and step are within 0.4 % of the schematic's
at every corner. The offset before trim of the sample without mismatch reads 1.31 mV on the
extracted core against 0.69 mV on the schematic at tt (`signoff sim signoff/esker.toml trim --corner
tt --samples 0`, read from a ramp of about 1 mV a decision), and the trim leaves 0.81 mV.

### Sine on the extracted core
With the extracted core the transistor sine at tt gave 9.88 bits, against 10.02 bits on the
schematic core (clean-clone CI run of commit 9c7be82, and `signoff sim signoff/esker.toml sine
--corner tt` before the layout). The row's 9.3 bits is met. The cause of the 0.14 bit is not found
yet; the extracted core adds 315 fF of wiring, of which the inputs carry 12 fF each.

## Model

### Offset of the drawn latch missing from the trim table
The first trim table of the model came from DC trip sweeps of the preamp outputs, as in the
`trimdac` bench, and gave a trip point of 2e-8 V without trim. The clocked core decides at -0.50 to
-0.78 mV over the four corners (delay deck of the `model` bench, extracted core), while the
schematic core decides within 0.02 mV. The drawn core couples its preamp and latch outputs unevenly
(preamp outn to latch outn 0.81 fF against 0.12 fF on the other side, q to latch outp 0.58 fF
against 0.06 fF). The parameter file now carries this offset (offset_v, the clocked trip point less
the DC one), and the model adds it to every trim state. The power-up search sees it and trims it out
with the rest. With it the model's ENOB at tt moved from 9.865 to 9.835 bits (`signoff sim
signoff/esker.toml model --corner tt`).

### Top-plate parasitic twice the estimate
The parameter runs give 193 to 204 fF on each top plate besides its array, so the DAC's swing
reaches the comparator at k = 0.92, against the 0.96 of the budget. The top switch, its dummies and
the 40 fF route account for about 89 fF, and the comparator's input with its Miller part for about
110 fF. Codes do not depend on k, because the input and the DAC share the attenuation, and the
comparator's noise referred to the input grows by 4 %. The model takes k from the run, so the figure
is in every model result.

### Decisions that depend on the last one
The delay deck first found its trip point from 0.1 mV steps around the DC trip point, and those
decisions went the wrong way because of the latch's own offset. The trip point also moves by some
tens of uV with the previous decisions, and by up to 1 mV for the first decision after the operating
point. The deck now finds the trip point by a binary search over ten clocked decisions and measures
the delays at 10, 1 and 0.3 mV beyond it.

## Controller and benches

### Controller outputs lost in the co-simulation
With the controller wrapped as one 71-bit output vector, no output change reached ngspice, and the
first real change (the falling edge of c10) left ngspice waiting forever. The Icarus shim of d_cosim
carries at most 32 bits a port, so the wrapper now has three output ports of 22, 32 and 17 bits, in
the same order as before.

### Converter benches over their time limit
The first `ramp` run at tt, with reltol=1e-4 and the time step held to 0.5 ns, had not finished
after 25 minutes. The ramp took 1263 s of CPU with reltol=1e-4 and a 2 ns step limit, and 756 s with
reltol=1e-3, with the same codes, cal_cycles and AVDD current (66.34 and 66.33 uA), so the
configuration uses reltol=1e-3 and abstol=1e-10 (1e-9 since: see "Converter transients slow near the
input rails"). Most of the time is device evaluation, about 3 ms a Newton iteration for the roughly
500 PSP devices of the converter.

### Controller path in the sine segments
ngspice does not expand $ROOT in the decks that the `sine` bench writes, and it lowers the case of
paths in the netlist, so the controller's model could not find its compiled file. Each segment now
runs a local copy of it.

### Transients stopped near a slow decision
With reltol=1e-3 some mismatch runs of the `trim` bench (seeds 7 and 13 at ss_hot) and two of the
eight segments of the `sine` bench at tt stopped with 'timestep too small', each while the
comparator resolved a very small input. Neither a decoupling capacitor on VREF nor a band between
the thresholds of the controller's CMP bridge removed it, and the trapezoidal method only moved it
(seed 3 at ss_cold). With the gear method and reltol=1e-4 those runs go through, but seed 18 at
ss_hot then stopped at a clock edge of the fine offset ramp, and went through with the step limited
to 1 ns. The `trim` bench therefore runs at reltol=1e-4 with a 1 ns step limit, and the `sine`
segments at reltol=1e-4, with one more run by the trapezoidal method for a segment that stops.
`ramp` and `pstep`, which ran through at every corner, stay at 1e-3. A band between the bridge
thresholds must not be used on the clock: the unknown state on each edge made the controller count
every edge twice.

### Latch clocked in cycles that nobody reads
The latch evaluated on every rising edge, also in f15 and f0..f3 while both top plates sat on VCM,
where it resolves only by numerical asymmetry. Such decisions stopped transients with 'timestep too
small' (a nominal converter run at ss_cold with input common mode 0.55 V, 1.4 ns after an f3 edge),
and were the reason for reltol 1e-4 in the `trim` and `sine` benches. The latch clock now passes a
NAND with the EN input. The controller drives EN from the falling edge and holds it high only for
the edges whose decision it uses. With this, the `sine` bench at tt runs its eight segments at
reltol 1e-3 with no rerun, in 4.4 minutes of wall time instead of 15 to 21, and gives the same
10.023 bits (`signoff sim signoff/esker.toml sine --corner tt`).

### Trim samples at reltol 1e-3
The trim bench ties EN high, because its controller clock stops in f15, so its latch still decides
near the trip point on every edge. At reltol 1e-3 with a 2 ns step limit, one of 20 samples at
ss_hot (sample 13) still stopped on numerics. The bench is now a command that reruns such a sample
once at reltol 1e-4 with a 1 ns step limit and prints trim_reruns. That sample then ran through, and
the 20 samples took 17 CPU-minutes instead of about 34 (`signoff sim signoff/esker.toml trim
--corner ss_hot`, worst residual 1.05 mV).

### Crossing runs stopped by the time limit
Three converter ramps of `make crossings` (`ramp_cm` at Vic 0.525 V) stopped at the bench's
60-minute limit while a whole sign-off run shared the machine. With many runs at once the elapsed
time of one ngspice run grows about threefold (the ramp at tt took 690 s with about four runs beside
it and 2368 s within the sign-off run), so those runs were made again with the machine less loaded.
The results are in the crossings record.

### First point of the offset ramp
At ss_hot the top plates had not settled from the jump of the test voltage when the first decision
of the fine ramp was recorded, 4 ns later, so the record did not ramp in one direction and the
offset script refused it. Edges less than 100 ns after a jump are now left out.

### Core current transient stopped at ff_cold
The clocked transient that gives the core's supply and reference currents drove the comparator
inputs through 1 kOhm with no capacitance. At ff_cold the latch's kickback on that bare node stopped
the run with 'timestep too small' on `inp` 0.2 ns after the first clock edge, so the whole `trimdac`
run gave no value in the sign-off (core_trim_range and trim_range at ff_cold). The bench now loads
each input with the 1.3 pF that the DAC's top plate presents in the converter. The DC sweeps do not
see the capacitors; the transient runs at every corner (`signoff sim signoff/esker_comp.toml
trimdac`, extracted core: 47.87 uA from AVDD at ff_cold, 40.03 uA at tt).

### Converter transients slow near the input rails
In the clean-clone CI run of commit 6bd4d07 the `ramp` and `modelramp` runs at tt took 21 minutes
each and set the run's length (2544 s). The ramp at tt needed 329494 Newton iterations for 31952
timepoints, about 10 a timepoint, while a sine segment on the same netlist needed 3.2. Short runs of
the ramp deck to 4.3 us showed that the count follows the input level: 15.7 iterations a timepoint
in the first conversion with the input at the opposite full scale, 10 at 0.97/0.03 V, 7.6 with the
input held at 0.063/0.937 V and 3.0 with the sine's input. The device current that kept the Newton
loop from settling within the current tolerance of 0.1 nA was not found. The sign-off's options now
set abstol to 1 nA; node voltages still converge to reltol 1e-3 plus 1 uV. The ramp at tt then took
208 s instead of 947 s on an idle core (39420 iterations, 12835 timepoints), with the same eight
codes, the same AVDD and VREF currents (65.811 and 31.907 uA), the same hold error (0.001024 LSB),
the same supply-step shift (0) and the same residual offset in each of the 20 trim samples (0.1075
to 1.3044 mV), all at tt on the extracted core (`signoff sim signoff/esker.toml BENCH --corner tt`,
with the trim bench's `--samples 20`); the pstep run at tt took 111 s on an idle core, against 800 s
in that CI run on a loaded machine. The drawn core's configuration has the same options. The whole
CI run of commit 48869c9 then took 1755 s, and gave the same figures as that of commit 6bd4d07
except sine_transistors (9.865 against 9.88 bits), enob_model at ff_cold (9.851 against 9.849 bits),
avdd_current (65.8108 against 65.8105 uA) and input_hold (at most 0.00006 LSB apart); every offset,
trim and ramp figure is the same.

### Trim read-out as the largest CPU item
The `trim` bench runs 80 times in CI. Its power-up and search take the first 2.9 us of the transient
and are left as they were. The read-out took the other 4.1 us with 61 decisions: a ramp of +-4 mV
after trim at 0.235 mV a decision, and after the reset that clears the trim a ramp of +-30 mV at 2
mV a decision, each read only from 100 ns after its jump.

The test voltage is now a staircase of one level a decision, with each level starting on a falling
clock edge, 29 ns before its decision. The top plates settle through about 2 kOhm onto about 2.25
pF, a time constant near 4.5 ns, so a step of 0.25 mV is within 1 uV by then. After trim the levels
run from -2 to +2 mV in steps of 0.25 mV, with one more at each of -4 and +4 mV (19 decisions).
After the reset they run from -12 to +12 mV in steps of 2 mV, with two more at each end (18 and 30
mV, 17 decisions). The first decision of each staircase comes 68 and 84 ns after its jump, and the
transient ends at 5.26 us instead of 7 us.

A figure is the midpoint of the two levels around the change, so after trim it lies within 0.125 mV
of the trip point, as close as the old ramp's 0.118 mV. The levels include -1.5 and +1.5 mV, so the
limit of offset_after_trim falls on a level, and a residual beyond it reads 1.625 mV or more, never
inside the limit. A residual between 2 and 4 mV reads 3 mV, and one beyond 4 mV makes the run fail.
Before trim a figure lies within 1 mV of the trip point up to 12 mV, as before, and within 3 or 6 mV
beyond.

Both staircases read earlier in the settling of VCM. When the start-up leg turns off after cal_done,
VCM settles from about 4 mV above its final value over about 700 ns, and when the reset turns the
leg on again, VCM dips by 19 mV and settles within about 500 ns (the deck of tt sample 1 rerun with
VCM saved, once with each read-out). That is common mode, and the table below shows no effect of it
beyond the resolution.

The 20 mismatch samples at tt, extracted core, switches and buffer, with the old read-out on commit
9fc799e and with the new one of commit f80fd9e:

    signoff sim -j 3 signoff/esker.toml trim --corner tt --out build/trim_old
    signoff sim -j 3 signoff/esker.toml trim --corner tt --out build/trim_new

| Sample | TRIM old | TRIM new | After old (mV) | After new (mV) | Change (mV) | Before old (mV) | Before new (mV) | Change (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 17 | 17 | +0.128 | +0.125 | -0.003 | -1.31 | -3.00 | -1.69 |
| 2 | 18 | 18 | -0.578 | -0.375 | +0.203 | -3.31 | -5.00 | -1.69 |
| 3 | 1 | 1 | -0.343 | -0.375 | -0.032 | +2.69 | +1.00 | -1.69 |
| 4 | 19 | 19 | +1.069 | +0.875 | -0.194 | -5.31 | -5.00 | +0.31 |
| 5 | 20 | 20 | -0.343 | -0.375 | -0.032 | -9.31 | -9.00 | +0.31 |
| 6 | 4 | 4 | -1.049 | -0.875 | +0.174 | +8.69 | +9.00 | +0.31 |
| 7 | 3 | 3 | +0.128 | +0.125 | -0.003 | +6.69 | +7.00 | +0.31 |
| 8 | 2 | 2 | +0.363 | +0.375 | +0.012 | +4.69 | +3.00 | -1.69 |
| 9 | 2 | 2 | +0.834 | +0.875 | +0.041 | +4.69 | +5.00 | +0.31 |
| 10 | 18 | 18 | -0.108 | -0.125 | -0.017 | -5.31 | -5.00 | +0.31 |
| 11 | 2 | 2 | -0.343 | -0.375 | -0.032 | +4.69 | +3.00 | -1.69 |
| 12 | 17 | 17 | +0.128 | +0.125 | -0.003 | -1.31 | -1.00 | +0.31 |
| 13 | 19 | 19 | -0.578 | -0.625 | -0.047 | -7.31 | -7.00 | +0.31 |
| 14 | 1 | 1 | +0.128 | +0.125 | -0.003 | +2.69 | +3.00 | +0.31 |
| 15 | 17 | 17 | -0.578 | -0.625 | -0.047 | -3.31 | -3.00 | +0.31 |
| 16 | 2 | 2 | +0.128 | +0.125 | -0.003 | +4.69 | +3.00 | -1.69 |
| 17 | 16 | 16 | -0.578 | -0.375 | +0.203 | -1.31 | -1.00 | +0.31 |
| 18 | 18 | 18 | +1.069 | +1.125 | +0.056 | -3.31 | -3.00 | +0.31 |
| 19 | 18 | 18 | -0.108 | -0.125 | -0.017 | -3.31 | -3.00 | +0.31 |
| 20 | 1 | 1 | +0.598 | +0.375 | -0.223 | +2.69 | +3.00 | +0.31 |

Every sample ends at the same code. In every sample the two levels around the change of the new
staircase overlap the two inputs around the change of the old ramp, after trim and before it, so the
two runs agree within their resolutions: the figures after trim differ by at most 0.223 mV against
0.243 mV for the two half steps together, and those before trim by at most 1.69 mV against 2 mV. The
worst residual reads 1.125 mV (sample 18) against 1.069 mV (sample 4). A run took 29822 Newton
iterations and 9467 time points on average instead of 39049 and 12435, and 77.5 s of analysis time
instead of 90.2 s. The 20 runs took 1452 CPU seconds instead of 1821 (user and system time of the
command, with other simulations sharing the machine).

### Latch enable of the trim bench
The `trim` bench tied the comparator's EN high, so that the latch kept deciding once the
controller's clock had stopped for the read-out. The latch then also decided on the 17 edges of
power-up before reset release, on the eight settle cycles and on the four cycles that set a
magnitude bit, all with its inputs on one node, where it resolves only by numerical asymmetry. The
converter drives EN from the controller, which raises it only for the 15 decisions that the search
uses. EN of the trim bench is now the controller's own through the search and high from the stop of
the controller's clock (an OR of the two in the bench's logic).

The 20 mismatch samples at tt (extracted core, switches and buffer) end at the same codes with the
same offsets after and before trim, to the last digit, as with EN tied high, and a run takes 24035
Newton iterations and 7976 time points on average instead of 29741 and 9434, and 53.4 s of CPU
instead of 63.6 s (`signoff sim -j 4 signoff/esker.toml trim --corner tt`, against the same command
on commit a5ea1db). The sample without mismatch ends at code 16 with 0.875 mV at tt, where it ended
at code 17 with 1.375 mV with EN tied high: the decisions on equal inputs before the search had
moved one of its votes.

### Binary searches in place of the staircases
The staircases still took 36 decisions and 2.36 us of each trim run. The read-out is now two binary
searches of six decisions each, made by a charge pump in the bench as in the model's delay deck: at
the falling edge after each decision the estimate moves down after a high decision and up after a
low one, by a step that halves every time, so that the input changes where the DAC would move in
conversion and holds still at the decision. After trim the steps run from 2 mV down to 62.5 uV
(reach 3.94 mV), after the reset that clears the trim from 16 mV down to 0.5 mV (reach 31.5 mV), and
the trip point lies within the last step of the final estimate. An estimate at the end of its reach
fails the run. The transient ends at 3.85 us.

The original bench (the 7 us ramps of commit 9fc799e, latch enable tied high) and the present one
were run on the same layouts, on the 20 mismatch samples at tt (extracted core, switches and buffer;
`signoff sim -j 2 signoff/esker.toml trim --corner tt`, the old deck on a copy of this commit).
Offsets are signed, in mV.

| Sample | TRIM old | TRIM new | After old | After new | Change | Before old | Before new | Change |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| 1 | 2 | 2 | -0.813 | -0.687 | +0.126 | +2.69 | +3.50 | +0.81 |
| 2 | 0 | 0 | +0.598 | +0.562 | -0.036 | +0.69 | +0.50 | -0.19 |
| 3 | 2 | 2 | +0.598 | +0.562 | -0.036 | +4.69 | +5.50 | +0.81 |
| 4 | 17 | 17 | +0.834 | +0.812 | -0.021 | -1.31 | -1.50 | -0.19 |
| 5 | 17 | 17 | -0.108 | -0.062 | +0.045 | -1.31 | -2.50 | -1.19 |
| 6 | 19 | 19 | +1.069 | +1.062 | -0.007 | -5.31 | -4.50 | +0.81 |
| 7 | 17 | 17 | +0.128 | +0.062 | -0.066 | -1.31 | -1.50 | -0.19 |
| 8 | 2 | 2 | +0.363 | +0.311 | -0.052 | +4.69 | +4.50 | -0.19 |
| 9 | 1 | 1 | -0.813 | -0.938 | -0.125 | +0.69 | +1.50 | +0.81 |
| 10 | 17 | 17 | +0.363 | +0.062 | -0.301 | -1.31 | -2.50 | -1.19 |
| 11 | 21 | 21 | -0.343 | -0.312 | +0.030 | -11.31 | -10.49 | +0.82 |
| 12 | 16 | 16 | -0.578 | -0.562 | +0.016 | -1.31 | -0.50 | +0.81 |
| 13 | 17 | 17 | -0.813 | -0.813 | +0.001 | -3.31 | -2.50 | +0.81 |
| 14 | 4 | 4 | -0.813 | -0.812 | +0.001 | +6.69 | +7.50 | +0.81 |
| 15 | 18 | 18 | -0.343 | -0.312 | +0.030 | -3.31 | -3.50 | -0.19 |
| 16 | 18 | 18 | -0.108 | +0.062 | +0.170 | -3.31 | -4.50 | -1.19 |
| 17 | 18 | 18 | -0.578 | -0.562 | +0.016 | -5.31 | -4.50 | +0.81 |
| 18 | 1 | 1 | +1.069 | +1.063 | -0.006 | +4.69 | +3.50 | -1.19 |
| 19 | 1 | 1 | +0.128 | +0.187 | +0.060 | +2.69 | +2.50 | -0.19 |
| 20 | 0 | 0 | +0.363 | +0.312 | -0.051 | +0.69 | +0.50 | -0.19 |

Every sample ends at the same code, and the worst residual reads 1.063 mV against 1.069 mV. The old
ramp read each trip point to within 0.118 mV after trim and 0.5 mV before it, the searches to within
0.0625 and 0.5 mV. After trim 19 samples agree within those resolutions together (0.18 mV). Sample
10 differs by 0.30 mV, and four samples differ by 1.19 mV before trim, against 1.0 mV. In each of
those the new figure is the lower one, and after trim sample 10 agrees with the staircase on the
same layouts (0.125 mV in the run of the note above). This points to the rising ramp reading those
trip points up to 0.2 mV late, while its input moved on and the comparator held its last decision;
it was not examined further. A run took 17128 Newton iterations and 5776 time points on average
instead of 40744 and 13067, and 38.3 s of CPU instead of 85.4 s, with both sets sharing the machine.

### CI within its CPU budget
CI must stay within 200 CPU-minutes (user plus system time of `.ci/run`) and 35 minutes on 8 cores,
so that a machine of 2 cores finishes it within its 2 hours. The clean-clone CI run of commit
9fc799e took 267.5 CPU-minutes and 42.7 minutes. ngspice's own report at the end of a run counts
elapsed time on this machine (a run sharing its core with a busy loop reported 221 s of analysis
time for 110 s of CPU), so the benches that start ngspice themselves append the run's CPU time to
its log, and the README's table gives it beside ngspice's iterations and time points.

| Clean-clone CI run | Change | CPU-minutes | Wall minutes | Result |
| --- | --- | --- | --- | --- |
| 9fc799e | | 267.5 | 42.7 | SIGNOFF PASS |
| 4def0ee | one transistor ramp a corner, VCM resistors as bent PCells, trim read-out on staircases with the latch enable of the converter, sine in four segments | 202.4 | 47.0, with other simulations on the machine | bg_settle missed (section "Code loaded onto a code that holds") |
| cce0a54 | trim read-out by binary searches, bgtrim loads on the side of the residual, ramp inputs off the transitions | 203.2 | 30.9 | SIGNOFF PASS |
| eef7926 | the model's delay and trip decks cheaper | 164.5 | 26.5 | SIGNOFF PASS, but `.ci/run` exited with status 1 (below) |
| fa308bd | the trim-offset curve repaired | 182.2 | 28.7 | SIGNOFF PASS, `.ci/run` exited with status 0 |
| fbddc46 | trim units 0.70 um long and 10 nm wider | 193.3 | 30.4 | SIGNOFF PASS, `.ci/run` exited with status 0 |

The second and third runs differ by less than their noise: the trim bench went from 67.1 to 52.2
CPU-minutes, while the sine went from 38.1 to 44.3 and the ramp from 26.3 to 27.8 with the same
iterations and time points, because a run's CPU time grows when every core is busy (a trim deck took
33.6 s of CPU alone and 38 to 39 s within CI). The model's parameters are then simulated 16 times a
run (ramp, model and modeldrift at four corners, and the DAC fault's model runs), about 105 s each,
of which 44 s went to the delay deck and 38 s to the trip deck. The delay deck now runs at reltol
1e-5 instead of 1e-6, and the trip deck's searches step by 1 mV instead of 0.2 mV. The trip points
moved by at most 0.4 uV, the latch's own offset by 7 uV and the decision delay by up to 9 ps, and
the model's ENOB at the four corners by at most 0.002 bits (9.828, 9.822, 9.858 and 9.834 against
9.829, 9.821, 9.858 and 9.832 bits), with the same trim codes (`signoff sim -j 4 signoff/esker.toml
model`, both on the same layouts). The two decks took 55 s instead of 73 s at tt.

The run of commit eef7926 had the machine to itself. Its trim bench took 44.0 CPU-minutes, the sine
34.1 and the ramp 21.3, with the same iterations and time points as the run of commit cce0a54, so
most of the 39 CPU-minutes between the two runs is the load that shared the machine before, and
about 5 minutes are the cheaper model decks. Every configuration passed, but the datasheet's curve
of the trim offsets still read the files of the old trim read-out and stopped, so `.ci/run` exited
with status 1. The curve now reads the binary searches' file through the same reader as the trim
bench.

The run of commit fa308bd, with no change to any bench, gave the same figures and the same
iterations and time points in every bench, and took 182.2 CPU-minutes. The trim bench took 53.3
CPU-minutes against 44.0 and the ramp 27.1 against 21.3, so the CPU of the same work moved by about
10 % between two runs on an idle machine, with the order in which the sign-off's pool shares the
cores. That leaves about 18 CPU-minutes of margin at the higher figure.

The run of commit fbddc46 took 193.3 CPU-minutes, 6.7 under the budget. Its benches other than the
trim made the same iterations and time points as the run of commit fa308bd, and still took more CPU:
the sine 40.6 CPU-minutes against 35.8, bgtrim 22.3 against 20.2 and the flow's wall time 3.7
minutes against 3.1. Two of the 80 trim decks stopped with 'timestep too small' and were run once
more with the bench's second settings (`trim_reruns = 1`, tt sample 7 and ss_cold sample 11), and the
trim bench still took 51.2 CPU-minutes against 53.3.

## Background trim

### Fault patches that no longer applied
The controller gained the background loop and the layout script lost its own spacing check, so the
context lines of the planted faults moved. `patch --dry-run` showed the layout fault
(`trim_row_open.patch`) failing outright and the majority fault applying only at an offset of 20
lines. The trim-unit fault would have failed in turn once the repeated device comments of the
preamplifier gave way to one group label. Each patch is now made again from the present source with
the same change and the same explanation, and each applies cleanly. The layout script writes the
same GDS as before (KLayout's layout comparison of the two files).

### Hold region of code zero
The model drift bench first took the ideal code of a trip point from t(L) - h alone, mirrored below
zero. At code zero that left the interval between t(-1) + h and t(0) - h without a code, where the
controller holds zero. The bench now takes the edge between codes 0 and -1 from the controller's own
lower test (code -1 with the half unit of bank n), so the 31 hold regions tile the whole range, and
a trip point exactly on an edge reads as too high, as the comparator does.

### CI over 35 minutes with the background benches
The clean-clone CI run of commit 07bf547, with `bgtrim` at all four corners, passed in 2178 s (36.3
minutes), over the 35 minutes at which the cold corners of that bench were to leave CI. The sign-off
starts the project's rows after the locked ones, so the four `bgtrim` runs (7.0 to 8.7 minutes of
ngspice time each, 8.9 to 11.2 minutes of wall time with the controller and the power-up run)
started 20 to 24 minutes into the run and ended it. The runs at ss_cold and ff_cold are now the
recorded target `make bgtrim-cold`, and the rows bg_settle, bg_residual and bg_hold are judged at tt
and ss_hot in CI.

### Code loaded onto a code that holds
With the latch enable of the trim bench as in the converter, the sample without mismatch at tt ends
its power-up search at level 0 with a residual of -0.875 mV. The `bgtrim` bench loaded the code one
level up at tt and ss_hot, as planned, and at tt level +1 read +1.05 mV, rising to +1.31 mV over the
run. The loop held that code, so bg_settle read 52 frames, the length of the run, against 40
(clean-clone CI run of commit 4def0ee, the only miss of that run). The power-up residual lay near
the rounding point, where the code above lies inside its own hold region as well. The bench now
loads the code one level off on the side of the power-up residual, down at tt (level -1, -2.70 mV)
and up at ss_hot (level +2, +2.61 mV), so that the loaded trip point lies a step beyond the residual
and outside its hold region whatever the residual. Both came back in 16 frames and held for the last
32 (`signoff sim -j 2 signoff/esker.toml bgtrim --corner tt,ss_hot`, 0.806 and 0.833 mV after the
loop). The case that missed stays recorded here: loaded up at tt, the loop keeps level +1 with 1.31
mV, within the 1.5 mV of bg_residual, and never returns to level 0.

## Top switch and VCM buffer

### Top-switch leak at the fast and hot corner
The first switch carried its conductance in a 26/0.13 um PMOS. At ff, 1.08 V, 110 C a top plate held
at 1.07 V sits only 10 mV under that PMOS's gate, and the device leaked 41 to 49 nA in weak
inversion, 6.4 to 6.7 LSB over a conversion. A narrower device does not help, because its leak and
its conductance fall together. The `tgsw_leak` sweep showed that at equal ron the PMOS leak falls by
a factor of 5.2 from 0.13 to 0.5 um and not further, and that the NMOS leaks least at 0.35 um. The
switch is now a 10.7/0.5 um PMOS and an 8.3/0.35 um NMOS, with the NMOS carrying about two thirds of
the conductance so that the leaks into a high and a low top plate are equal.

### NMOS ron not linear in width
The first NMOS width, scaled from one point of the sweep, gave 2.14 kOhm at ss, 1.08 V, 0 C. Both
devices were widened and the switch settled at 1.885 kOhm.

### Gate current of the larger NMOS dummy
With AVDD at 1.32 V a low top plate lost more than with the first switch (0.31 LSB at ff_cold, 1.49
LSB at ff, 1.32 V, 110 C). The NMOS dummy is on through the hold, and its gate current grows with
its area (2.3 and 4.7 nA against 0.2 and 0.4 nA for the first dummy). Every width was cut by 5 %,
which took the second figure to 1.42 LSB. That corner is outside the droop budget.

### Top plate at the ends of its range
At the first-trial levels of a conversion at input common mode 0.5 V (1.07 and 0.13 V) the new
switch loses at most 0.94 LSB at ff, 1.08 V, 110 C. At the ends of the range that the architecture
gives for the top plate (1.12 and 0.08 V, input common mode and VCM at their limits) it loses 2.6 to
2.9 LSB. No length, stack or split of conductance in the sweep reaches 1.5 LSB there with ron at
most 2 kOhm (about 2.3 LSB at best), so the case stays open in signoff/pending.

### Systematic offset of the low-current follower
The first cut of the 6 uA buffer (24/1 um pair, 8/2 um mirror) put VCM up to 11 mV off 0.6 VREF at
ff_cold. The pair's current moves with its drain voltage even at 2 um, and the mirror node moved
from 0.47 to 0.90 V with AVDD and with the start-up leg. The start-up leg now switches in mirror
width with its tail current, so the mirror's current density stays the same, and a narrow mirror
centres the node. VCM was then within -5.2 to +6.2 mV of 0.6 VREF at every corner (extracted buffer
of commit 5fd8152, `vcmstart`).

### Start-up of the divider tap
A 48/8 um pair took 1216 ns to settle from power-up, because the divider tap (240 kOhm seen from the
pair) charged the large gate slowly and then overshot. When the slew ends, the tail rises by about
70 mV as the pair rebalances and couples into the tap through the pair's gate capacitance (+24 to
+27 mV at ss). Caps across the divider, a 2 uA divider and more start-up current with the large pair
each made it worse (841 to 1006 ns). A 12/2 um pair with a 24 uA start-up tail settled within 692 ns
on the extracted buffer of commit 5fd8152.

### Extraction added coupling to the divider tap
On the extracted buffer an earlier layout settled in 995 ns at ss_hot, against 632 ns on the
schematic: wiring put 5 fF between VCM and the divider tap. The dummies' AVSS gate track now runs
between the two gate tracks.

### New mismatch draws of the trim samples
The clean-clone CI run of commit 451662d failed offset_after_trim at ff_cold, sample 6, with 1.542
mV against 1.5 mV. The trim bench now holds the start-up leg's inverter and the buffer's new devices
ahead of the core, so every mismatch sample of the 20 draws differently from before (sample 6 had
0.84 mV in the run of commit 4991722). Any change to a drawn block does the same, because extraction
orders the devices by their place in the layout. Sample 6 ended at code 0. Its deck rerun with a
stored code of +1 left -1.28 mV, so its first step was 2.82 mV against 2.37 mV without mismatch. The
search chose code 0 because the step less the half unit, about 1.6 mV, lay above the sample's 1.54
mV. See the next note for the repair.

### Rounding point of the half unit at the fast corner
The search leaves a residual between minus the half unit and the next step less the half unit. At
ff_cold the step is largest (2.37 mV for the first unit, against 2.04 mV at tt and 1.65 mV at
ss_hot), and a 60-seed run of the preamplifier schematic alone at ff_cold gave a step spread of 0.24
to 0.28 mV against 0.10 mV for the half unit. The upper side, the step less the half unit, therefore
sets the worst residual there: it was 1.20 mV on average and up to 1.90 mV. The spread of the step
with corner comes from the process and not from the bias. With an ideal tail current the first step
at ff_cold was 2.48 mV, and a longer unit (1.0 and 1.5 um, in the same run) flattened the ratio of
ff_cold to tt only from 1.12 to 1.10 and 1.08, at more gate area. The half unit's two pieces were
widened from 0.28 to 0.34 um, so that at ff_cold it is 0.56 of the first step and 0.57 of the mean
step (0.5 before; `trimdac` in the clean-clone CI run of commit 67c65ca, where the 80 samples of
offset_after_trim end at 1.31 mV at most). In the same 60 seeds the mean share of a sample's offsets
that would end above 1.5 mV fell from 0.82 % to 0.30 %; 0.32 um gave 0.41 % and 0.37 um 0.48 %,
where the lower side starts to bind. The deck of the failed sample 6 from the CI run of commit
451662d, with only the four half-unit devices widened, now ends at code +1 with 1.28 mV. A bank
takes 3.55 of its 3.6 um2.

### Gate contacts of the two bank rows
With the wider half unit the lower row of a bank moved by 30 nm against the upper row, and the gate
contacts of two units, one from each row, landed 30 nm apart on the shared gate row (DRC CntB.a1 and
V1.a). A gate contact within a contact pitch of one of the same net is now left out, because the
poly and Metal1 bars already join the two gates.

### Converter runs slowed by the drawn buffer
A trim run took 113 s on average in the clean-clone CI run of commit 451662d, against 66 s in that
of commit 07bf547, before the buffer was drawn, at about the same number of time points. The
extracted buffer's 79 rppd pieces of 48 um cost most of it. One trim deck at ff_cold ran in 137 s as
extracted, in 59 s with the schematic buffer, in 65 s with the pieces as linear resistors and in 77
s with pieces of 96 um (41 in all). The pieces are now 96 um long, and the decoupling capacitors sit
above the shorter array, so the buffer grew from 13248 to 14963 um2. Run side by side on the idle
machine, the trim deck of tt sample 1 took 133 s with the old buffer (from the clean-clone CI run of
commit df8b7f7) and 87 s with the new one (from that of commit 67c65ca). In those CI runs, where
eight runs share the machine, the same sample took 112 and 111 s and the whole runs 3059 and 3265 s,
so the shorter deck did not shorten CI. The larger area was kept.

### Buffer resistors as bent PCells
The 96 um pieces still left 41 rppd devices in the extracted buffer (20 in the divider, 18 in the
bias resistor and three dummies). Every one is an r3_cmc device with its own thermal node, which
ngspice evaluates at every iteration of every converter bench. Each divider unit is now one rppd
PCell of four 96 um legs (b = 3) and the bias resistor one of 18 legs (b = 17), all with ps = 0.36
um, and a dummy of two legs sits at each end of the array. The extracted buffer holds eight rppd. An
odd b puts both heads of a resistor on the side of its tracks, which stay left of the array as
before. From the bottom the units are placed in the order xr2, xr3, xr4, xr5, xr1, so the three
units below the tap take the middle places and a linear gradient across the array leaves the 0.6
ratio unchanged. Each unit keeps its area. The schematic gives each resistor the PCell's own l of
one leg with its b and ps, as the extraction reports them, and the bends add 0.7 % to a unit and 0.9
% to the bias resistor in the kit's model.

The figures below come from `signoff run signoff/esker_vcm.toml` on this machine, of commit 9fc799e
(96 um pieces) and of commit 65d7653 (bent PCells), both on the extracted buffer. Each cell gives
the old figure and then the new one. Both runs passed DRC and LVS and caught the planted fault.

| Corner | settle_ns | fast_shift_mv | vcm_error_mv | vcm_error_fast_mv | pm_deg, lowest of four | AVDD current (uA) | VREF current (uA) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 538 / 520 | 0.191 / 0.189 | 1.43 / 1.46 | 1.62 / 1.64 | 86.07 / 85.78 | 4.32 / 4.30 | 1.849 / 1.839 |
| ss_hot | 668 / 649 | 1.124 / 1.111 | -5.15 / -5.10 | -4.03 / -3.99 | 90.35 / 89.84 | 4.01 / 3.99 | 1.669 / 1.660 |
| ss_cold | 688 / 670 | 0.175 / 0.176 | -4.11 / -4.09 | -3.93 / -3.91 | 87.01 / 86.78 | 3.44 / 3.42 | 1.636 / 1.627 |
| ff_cold | 428 / 412 | 0.098 / 0.098 | 6.13 / 6.15 | 6.23 / 6.25 | 83.96 / 83.59 | 5.05 / 5.02 | 2.085 / 2.075 |

The buffer's bounding box went from 14963 um2 (108.26 x 138.21 um) to 13932 um2 (101.14 x 137.75
um). The trim deck at ff_cold without mismatch (`signoff sim signoff/esker.toml trim --corner
ff_cold --samples 0`) was run with the old and the new buffer side by side, each ngspice run on one
thread, three times, while other simulations shared the machine. The times are the "Total analysis
time" that ngspice prints.

| Buffer | rppd in the extracted buffer | Iterations | Time points | Analysis time (s) |
| --- | --- | --- | --- | --- |
| 96 um pieces (commit 9fc799e) | 41 | 37645 | 12241 | 85.9, 89.5, 84.1 |
| bent PCells (commit 65d7653) | 8 | 37496 | 12233 | 76.4, 76.1, 69.3 |

An earlier cut with the heads and tracks right of the array (commit 1d43184) ran the divider tap's
gate track under the VCM riser, and its extraction gave 0.74 fF from VCM to the tap and 24.5 fF on
the tap, against 0.30 and 12.6 fF with the pieces. With the tracks on the left it is 0.30 and 10.1
fF.

### SalBlock of the last leg beside the next PCell
With the PCells 0.36 um apart, like their legs, DRC found six Sal.d errors. Below ps of 0.4 um the
kit's PCell moves its heads out of the bends and lengthens the last leg (by 0.02 um for four legs),
and that leg's SalBlock reaches 0.2 um past it, 0.16 um from the next PCell's head. The PCells are
now 0.4 um apart. The 0.04 um steps that this leaves between their own pSD and EXTBlock failed pSD.b
and EXTB.b, so one pSD and one EXTBlock now cover the whole array. A ps of 0.4 um was no way out,
because for ps between 0.36 and 0.67 um and more than two legs the kit's PCell stops in its notch
fill with a Python error and leaves a partly drawn cell.

### Ramp inputs on the transitions
With the three drawn blocks the ramp at tt and at ff_cold reads 447 for the input meant for 448
(ramp_inl 1 LSB, limit 2). With only the switch or only the buffer extracted it reads 448. The
`transitions` bench shows why: every transition lies about half an LSB above its ideal position
(511|512 at +0.375 LSB), so the ramp's code-centre inputs lie within 1/16 LSB of a transition, and
any small shift decides their code.

The inputs now sit 15/16 LSB above their ideal transitions (conversion k at -0.875 + 0.25 k of VREF
plus 1.875/1024), and so does the supply step's input (quarter scale plus 15/16 LSB). A half-LSB
shift of the DAC was not taken, because the measured transitions lie from -0.5 to +0.5 LSB of their
ideal places over the locked corners (`transitions` bench, Crossings and recorded sweeps, section
Locked corners). That spread is the trim's residual, which changes with the corner and the sample,
and no fixed shift puts every corner's codes under their inputs. At 15/16 LSB every input lies 0.31
to 0.56 LSB from the nearest measured transition at every locked corner, and the transfer keeps the
floor() of the datasheet. In the clean-clone CI run of commit eef7926, ramp_inl and supply_step read
0 at every corner, and model_agreement reads 0 at tt, ss_cold and ff_cold and 1 LSB at ss_hot. There
the transistor-level transitions lie 0.5 LSB below their ideal places, so the inputs sit 1.44 LSB
above a measured transition, and every transistor-level code is one above the model's.
