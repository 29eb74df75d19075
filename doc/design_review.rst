Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification, the locked rows and the plan, and who worked concrete cases by hand. A second
set of cases was read from the plan and the specification later. Each finding is listed with
its failing case, its severity, the fix that the design carries and the run that covers it.
A run named as covering a finding is one that CI makes on every landing unless the entry says
otherwise. Rows are the locked rows of the esker-trim specification or the project's own rows
in its configuration.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A magnitude search that keeps a bit only while the comparator reads the first polarity
       truncates. A +9.8 mV offset with 2 mV steps ends at +1.8 mV, and 20 samples all under
       1.5 mV happen with a probability of 0.3 %.
     - high
     - A half trim unit in each bank. During the magnitude search the half unit of the bank
       that is not chosen is on, which adds about half a step in the direction of the offset, so
       the search rounds. It is switched off when CAL_DONE rises. The half unit is 0.56 of the
       mean step at ff_cold, because there the step less the half unit binds (design notes,
       section "Rounding point of the half unit at the fast corner").
     - ``trim`` bench, row offset_after_trim, 20 seeds at each of the four corners. The
       controller's testbench (``logic`` bench, row logic_bench) calibrates the model at
       offsets of (k+0.4) and (k+0.6) steps of both signs for k = 0..14 and checks the code and
       a residual within half a step.
   * - R2
     - Binary-weighted parallel trim units give their largest step near code 0, because the
       shift follows (Id/gm) ln(1 + kx). The first step is 2.5 mV at tt and 3.1 mV at ss_hot,
       which leaves up to 1.57 mV after rounding.
     - high
     - Fifteen thermometer units a bank, graded geometrically so that every step is equal
       under the logarithmic law, and corrected from simulated steps.
     - ``trimdac`` bench at every corner: rows trim_range and trim_step, and step_max_mv
       printed beside them.
   * - R3
     - Binary groups at the pair's length have step mismatch of 2.6 mV sigma, so about a
       quarter of the samples are not monotonic.
     - medium
     - Thermometer units drawn at four times the pair's length or more. The units are 0.70 um
       long, 5.4 times the pair's length.
     - ``trim`` bench over 20 seeds at each corner. `make trimdac-mismatch`, recorded outside
       CI: 30 samples at tt, every bank monotonic, step spread 0.20 to 0.43 mV, largest step
       3.16 mV. The largest step exceeds 2.6 mV in 17 of 30 samples, which is listed in
       signoff/pending.
   * - R4
     - With reset released early the sign votes see VCM still rising from 0 V, with the tail
       starved. A wrong sign cannot be recovered.
     - medium
     - Eight settle cycles before the sign votes, CAL_DONE at c27. The datasheet states that
       reset must be released at least 1 us after AVDD and VREF.
     - ``ramp`` and ``trim`` benches start from power-up with VCM at 0 V and release reset
       1 us after AVDD and VREF. Row cal_cycles.
   * - R5
     - Input common mode of +/-50 mV and VCM within +/-20 mV put the comparator common mode
       outside the range of the pair's tail at ss_cold.
     - medium
     - Input common mode VREF/2 +/- 25 mV and VCM within +/- 10 mV.
     - `make crossings`, recorded outside CI. The ramp at ss_cold and ff_cold with Vic
       0.475 and 0.525 V and VCM 10 mV off either way gave exact codes, and so did the ramp at
       ss_cold with Vic 0.55 V. The top plate loses up to 6.7 LSB over a conversion at ff,
       1.08 V, 110 C (droop bench, an upper bound), more than at 1.32 V. The converter ramp
       gives exact codes at both, but its inputs sit at code centres and cannot show a loss
       under half an LSB. With inputs at the transitions near both ends, a run outside the
       make targets moved the end transitions toward mid-scale by 0.9 to 1.0 LSB at ff,
       1.08 V, 110 C. Open in signoff/pending (`plan:top_switch_leak`).
   * - R6
     - An active trim bank adds gate capacitance to one top plate only, so an input common
       mode away from VREF/2 becomes a differential offset that calibration never sees.
     - medium
     - Total gate area of a bank at most 3.6 um2.
     - `trim_cm` crossing run, recorded outside CI: trim found at VCM, residual measured
       with the comparator at its common mode of conversion for Vic 0.475, 0.5 and 0.525 V at
       ss_cold and ff_cold, nominal and five mismatch samples. The residual moved by at most
       one step of the fine ramp (0.235 mV), worst 1.28 mV. These samples end at a magnitude
       of at most 2, so a strongly trimmed bank is not exercised.
   * - R7
     - A transistor-level sine of 64 conversions is one 42-minute run, and the whole sign-off
       about 235 CPU-minutes.
     - high
     - The sine runs as segments side by side, each from its own calibration: first 8
       segments of 8 conversions, now 4 of 16 (R24). The controller always runs in d_cosim.
     - CI wall time, recorded in the README.
   * - R8
     - A unit MIM of 1.14 x 1.14 um is under the kit's minimum area of 1.30 um2.
     - low
     - Unit of 1.15 x 1.15 um (1.32 um2).
     - The unit instance in the DAC netlist. DRC of the DAC is not run, because the DAC
       stays schematic.
   * - R9
     - The ENOB budget left out distortion and took MIM mismatch as 0.3 mV.
     - low
     - Budget restated with distortion at -0.5 dBFS. Comparator noise target 0.25 mV.
     - ``model`` bench at every corner, row enob_model: 9.791 to 9.86 bits on the model with
       parameters from the extracted core (clean-clone CI runs of commits df9ce37, 03686d7
       and 48869c9). The model
       takes the nominal capacitors of the DAC netlist, so MIM mismatch is not in this
       figure.
   * - R10
     - The sampling time constant left out the top switch in series. With SMP on during
       calibration a moving input pushes charge through the top switches.
     - low
     - Only the signal-dependent part of the switch delay is budgeted. SMP is held low
       through calibration.
     - ``sine`` bench (row sine_transistors at tt). The ``ramp`` bench prints smp_cal_ns,
       the time SMP spends high between reset release and CAL_DONE, held to zero by the
       project's own row smp_low_in_calibration.
   * - R11
     - The stretch residual of 0.8 mV is out of reach, because the mean step is at least
       1.67 mV.
     - low
     - Kept as a printed stretch row.
     - ``trim`` bench, row offset_after_trim_stretch (printed only).
   * - R12
     - An input step at the sampling edge reaches the floating top plates while the input
       switches are still closed. With SMP opening half a cycle after SMPT, a sense
       multiplexer that switches on the same edge drives the tops to 1.56 V and -0.36 V,
       forward biases the off top switches, and 31 ns of leakage can move the held sample
       by several LSB.
     - high
     - SMP falls at the same clock edge as SMPT, and the DAC delays its own sample enable by
       a short fixed delay, so the input switches open a few nanoseconds after the top
       switches. The datasheet states the input hold time after the sampling edge.
     - ``hold`` bench, the project's row input_hold at every corner: one DAC side with its top
       switch, VCM buffer and comparator, input jumping to the opposite full scale 5 ns after
       the sampling edge. With the first timing (SMP 31.25 ns after SMPT) the held sample
       moved by 21 to 48 LSB at tt and up to 100 LSB at ss_hot. With the fix it moves by
       under 0.01 LSB at every corner. The ``ramp`` bench makes the same jump after each
       sample (row ramp_inl).
   * - R13
     - The latch is clocked on every rising edge, also in f15 and f0..f3 while both top plates
       sit on VCM. A nominal converter run at ss_cold with input common mode 0.55 V stopped
       with 'timestep too small' 1.4 ns after an f3 edge, in a decision that no logic reads.
     - medium
     - esker_comp has an EN input that gates the latch clock through a NAND in front of the
       clock buffer. The controller drives it (cmp_en) from the falling edge, so it is stable
       while CLK is high, and holds it high only for the edges whose decision it uses: the
       votes of calibration and the trials at f5..f14. The trim bench ties it high, because
       its controller clock stops in f15. The ``trim`` and ``sine`` benches now run at
       reltol 1e-3 and rerun a stopped transient once with stricter settings, and print the
       number of reruns (trim_reruns, sine_reruns).
     - ``ramp``, ``pstep`` and ``sine`` at every corner they run. The ramp at ss_cold with
       input common mode 0.55 V is a recorded crossing run (`make crossings`).
   * - R14
     - The trim is found once at power-up, and the die then warms by up to 110 C. The trim
       step moves from 1.97 to 1.75 mV between 0 and 110 C at ss, so a code found cold is
       worth up to 1.4 LSB less when hot, before the pair's own drift.
     - medium
     - The drift is measured and stated. Over half an LSB makes the background trim the
       first mode after the specification.
     - `make drift`, 20 mismatch samples at tt, recorded outside CI. Worst drift 3.19 mV
       (1.6 LSB) for a trim found at 0 C and held at 110 C, 2.29 mV from 27 C. It is over half
       an LSB, so the background trim is the first mode after the specification.
       `make coldtrim`, the ``trim`` bench at tt with a power-up at 0 C: worst residual
       1.30 mV on the extracted core, and 1.52 mV for one of 20 on the schematic core.
   * - R15
     - A reset synchroniser added to the controller delays CAL_DONE and every frame by two
       clock cycles. The benches read DVALID, the codes and CAL_DONE at fixed times, and the
       trim bench stops the controller's clock at 2878 ns, so every converter bench and all
       80 trim samples would fail.
     - high
     - Reset asserts asynchronously and releases through two flip-flops on the rising edge.
       The cycle counter starts at 1 instead of 31 after the internal release, so the two
       edges of the synchroniser are taken from the eight settle cycles and CAL_DONE still
       rises on the 28th edge after the release of RST_N.
     - ``logic`` bench: every calibration of the testbench checks that CAL_DONE rises after
       the 28th edge, also with the clock held for 3 us in the search, and the reset test
       checks every output after reset from an unknown state. Row cal_cycles at every corner
       and every converter row, whose benches read at fixed times.
   * - R16
     - Once the core has a layout key, a planted fault that patches only the core's SPICE no
       longer reaches any simulation, which reads the extraction of the GDS.
     - high
     - The layout script takes every device size and connection from the schematic, and each
       fault that touches the core rebuilds the GDS (``build = "make layout"``). The DAC
       stays schematic, so the fault aimed at the model's ENOB goes there.
     - The faults check of ``signoff run`` in both configurations: the trim unit fault fails
       trim_step through the GDS, the layout fault is caught by LVS, and the DAC fault
       (bit 8 built from 128 units) fails enob_model through the unit counts that the model
       bench reads from the netlist.
   * - R17
     - The extracted core, the model's own transistor ramp, the drift run and the fault
       reruns add about 50 minutes to a sign-off run of 38 to 43 minutes.
     - high
     - The model's figures are split into two benches (joined again in the ``ramp`` bench
       since, R23). The drift and the crossings are make targets outside CI. The latch
       enable lets the ``trim`` and ``sine`` benches run at
       reltol 1e-3, and a current tolerance of 1 nA cuts the converter runs near the input
       rails from about ten Newton iterations a timepoint to three. Each bench's simulation
       time is printed in the README.
     - CI wall time and the table of bench times in the README, from one whole run: the
       clean-clone CI runs of commits df9ce37, 03686d7 and 6bd4d07 (abstol 0.1 nA) took
       2557, 3038 and 2544 s on this machine, and that of commit 48869c9 (abstol 1 nA)
       1755 s (29.3 minutes).
   * - R18
     - A background loop that takes its dead zone from a half unit on either side of the code,
       and undoes a step only once the previous code has become wrong-signed, lets the residual
       reach a full step. A die that warms moves code 0 to +1 at a trip point of -1.3 mV; when
       it cools back to -0.1 mV, code +1 sits at +1.95 mV and the undo waits for the trip point
       to pass zero (2.2 mV, 3.2 mV with a mismatched step). A half unit added to the active
       bank also shifts the trip point by less as the code grows (0.49 to 0.68 mV at code 15),
       so such a dead zone is narrower than a step from code 3 up.
     - high
     - The loop repeats the power-up search's own comparison on both sides of the live code L:
       code L+1 (the next code away from zero) and code L itself, each with the inactive bank's
       half unit, which shifts the trip point by the full half unit at any code. The hold
       region of a code is exactly the search's rounding interval, one step wide, so a step
       lands inside the new code's region and two codes cannot toggle. A counter of eight
       votes in a row moves the code.
     - ``logic`` bench (row logic_bench): drift up across three steps and back down, a
       mismatched step of 3.06 mV with half units of half the mean step, 0.2 mV rms of
       comparator noise, saturation, BG_EN changed inside a frame, the stored-code load. The
       planted fault ``bg_active_half`` (the odd test on the active bank's half unit) fails it.
       ``modeldrift`` (rows drift_residual and drift_changes, every corner), ``bgtrim`` (rows
       bg_settle, bg_residual and bg_hold at tt and ss_hot, and at ss_cold and ff_cold by
       ``make bgtrim-cold``), ``make warmtrim``, recorded: 20 samples trimmed at 0 C end
       within 1.08 mV at 110 C after the loop, 2.38 mV before it.
   * - R19
     - A VCM buffer cut to 10 uA, divider and bias included, slews 10 pF and both top plates
       from 0 V in about 0.95 us and settles in 1.19 us, past the 1 us reset release that the
       datasheet states. With a 6 uA tail VCM is still 17 mV short at the sign votes.
     - medium
     - A FAST input, CAL_DONE inverted, adds a tail leg until the search ends. Start-up within
       1 us becomes a row of the buffer's own configuration.
     - Row vcm_startup of ``signoff/esker_vcm.toml`` (the ``vcmstart`` bench on the
       extracted buffer at the four corners, both top plates on), and vcm_stability there with
       the start-up leg on and off. In the converter, the ``ramp`` and ``trim`` benches start
       from VCM at 0 V and release reset 1 us after the supplies (rows cal_cycles and
       offset_after_trim); ``trim_cm`` in the crossing record.
   * - R20
     - The top switch's PMOS leaks in weak inversion, and leak and on-conductance scale
       together with width: a switch 6.7 times narrower lands at 7 to 13 kOhm against the
       2 kOhm budget, and at 13 kOhm the background test's slot keeps a bias of 0.33 mV of the
       same sign in every test.
     - medium
     - The leak budget comes from the converter: end transitions within 0.25 LSB of mid-scale
       at ff, 1.08 V, 110 C and droop at most 1.5 LSB. The length (or a stack) comes from a
       sweep of the leak against ron, with ron at most 2 kOhm and the pedestal shown again.
     - Row droop of ``signoff/esker_tgsw.toml`` on the extracted switch at the four corners
       and at ff, 1.08 V, 110 C; the ``tgsw_leak`` sweep, the pedestal and the end transitions
       at both fast and hot crossings at 1.08 V (``make transitions``) in the crossing record.
       At the ends of the top plate's range (1.12 and 0.08 V) the droop is still over budget
       and open in signoff/pending. ``bgtrim`` runs its slot through the drawn switch.
   * - R21
     - A 50 us ``bgtrim`` run holds 47 frames. A code loaded two steps off moves at frames 16
       and 32, so the last 32 frames hold both steps, and a working loop prints the same code
       changes as a limit cycle. The CI time was projected with a CPU ratio of 8 where 9.3 was
       measured.
     - medium
     - The code is loaded one step off and the run is about 55 us, so the last 32 frames of a
       working loop hold no change. CI time is projected from the measured ratio. The step
       lies on the side of the power-up residual, so that the loaded code never lies inside
       its own hold region (design notes, "Code loaded onto a code that holds").
     - ``bgtrim`` (row bg_hold at tt and ss_hot in CI, at ss_cold and ff_cold by
       ``make bgtrim-cold``, recorded) and the CI wall time: 2178 s for the clean-clone run of
       commit 07bf547 with ``bgtrim`` at four corners, over 35 minutes, so its two cold
       corners left CI (Design notes, "CI over 35 minutes with the background benches").
   * - R22
     - Once a block is drawn and has its layout key, a planted fault that patches its
       schematic reaches no simulation. Drawing the DAC would take the model-moving fault (bit
       8 built from 128 units) out of the model's ENOB.
     - medium
     - A fault in a drawn block patches what builds its GDS (``build = "make layout"``), and the
       DAC's layout script is to read its unit counts from the schematic.
     - The faults check of ``signoff run``: the trim unit fault rebuilds the core's GDS, and
       the faults of ``signoff/esker_tgsw.toml`` and ``signoff/esker_vcm.toml`` patch the layout
       scripts and rebuild with ``make layout``. The DAC is not drawn, so its fault still
       patches the schematic that the model's parameters come from.
   * - R23
     - A budget of 200 CPU-minutes with every converter bench on the drawn DAC: the whole
       ``.ci/run`` of commit 9fc799e took 267.5 CPU-minutes, the DAC's extraction adds its
       own time in each configuration and fault that builds it, and the ramp bench and the
       model's agreement each ran the same transistor ramp at every corner.
     - high
     - One transistor ramp a corner (``ramp`` prints the ramp rows and ramp_match_lsb, which
       the locked model_agreement row reads); the trim read-out by two binary searches and the
       trim bench's latch enabled as in the converter (3.85 us a run instead of 7 us); the VCM
       divider units and bias resistor as bent rppd PCells (8 resistors in the extraction
       instead of 41); the sine in four segments; the model's delay and trip decks made
       cheaper. CPU is measured as user plus system time of the whole run, and per run where
       the benches start ngspice. The DAC's extraction is to be timed once before it gets its
       layout key; the DAC is not drawn yet.
     - ``time bash .ci/run`` and the CPU table in the README: 193.3 CPU-minutes and 30.4
       minutes in the clean-clone CI run of commit fbddc46 (164.5 and 26.5 for commit eef7926
       with the same iterations in every bench but the trim)
   * - R24
     - On a 2-core machine the sine's eight segments count as one job of the sign-off's pool,
       so nine or ten ngspice runs share two cores and a segment meets the sine's 60-minute
       time-out; bgtrim's 21-minute run meets its 30-minute time-out with two others beside
       it.
     - high
     - The sine runs four segments, never more at once than ``nproc`` gives (with
       OMP_NUM_THREADS, which signoff sets to 1, taken out). Every bench's ``minutes`` is at
       least three times its longest run in the CI run on 8 cores.
     - The README's tables of runs from the CI run named there, against the ``minutes`` of
       ``signoff/esker.toml``: no run longer than a sixth of its
       bench's minutes (bgtrim 11.3 of 70, sine 11.4 of 90, ramp 6.0 of 60, commit fbddc46)
   * - R25
     - Macro LVS: the standard cells tap the substrate from VSS and the analog blocks from
       AVSS, so the extraction joins the two grounds; the FAST inverter of the analog top
       belongs to no drawn block; the controller's GDS exists only after the flow bench.
     - medium
     - One ground net, AVSS, in the macro's schematic and layout, the controller's ground
       strap meeting it at the pin; the FAST inverter drawn in the macro's top cell; ``make
       all`` runs the flow into ``build/flow/``.
     - LVS of ``signoff/esker_macro.toml``, which is not built yet (the macro is not
       assembled).
   * - R26
     - The first DAC placement put bit 0 and the dummy at the centre with every bit
       symmetric about both axes, which a 32 x 32 grid cannot do; a unit pitch under about
       2.6 um breaks the MIM enclosure rule; LVS counts 11 slices, not 10; a placement of fixed
       counts cannot build the DAC fault's 896 units.
     - medium
     - Bits 2 to 9 in groups of four at mirror positions, bit 1 on one diagonal of the centre
       four and bit 0 with the dummy on the other; the pitch from the kit's rules; 11 slices;
       any unit count placed, free places tied to AVSS.
     - DRC and LVS of ``signoff/esker_cdac.toml`` and the DAC fault rebuilt with ``build =
       "make layout"`` and caught on the model's ENOB; not built yet (the DAC is not drawn).
   * - R27
     - A bound of 0.25 LSB on each bit's weight passes weights that convert a -0.5 dBFS sine
       at 9.09 bits, under the 9.3-bit row; a driven bottom-plate wire beside TOP adds a
       quarter of a unit.
     - medium
     - The ``dacweights`` bench prints the worst DNL over all codes from the extracted
       weights (at most 0.1 LSB) and the top-plate gain; no bottom-plate wire under another
       bit's TOP wiring, and a grounded shield beside TOP where it leaves the array.
     - The dacweights row of ``signoff/esker_cdac.toml`` at the four corners and ``make
       linearity`` with 20 seeded samples; not built yet (the DAC is not drawn).
   * - R28
     - Trim range 24.86 mV at ss, 1.08 V, 110 C, rppd and cap_cmim at bcs.
     - low
     - Units 0.70 um long, 10 nm wider: 25.84 mV.
     - Crossing row trim_range_fast_rc, extracted core, outside CI.
