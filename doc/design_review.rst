Design review
=============

The plan was reviewed before design work started, by reading the requirements and the plan
only. Each finding below came with a concrete failing case, and the plan carries its fix. The
last column names the test or run of this project that covers it. A second reading of the plan
added the finding R1 on the trim end codes. The first cut was then reviewed at its netlists and
waveforms, which gave DR14 to DR23. A review of the signed-off pixel, with the preamplifier drawn,
gave DR24 to DR27, and a reading of the revised plan DR28 to DR32. A review of the pixel with
its split ground gave DR33 to DR41, and a reading of the plan's later sections (top level,
studies, count rate) DR42 to DR45. Where the fix of a finding belongs to a later step, the
last column says what covers it so far.

.. list-table::
   :header-rows: 1
   :widths: 6 40 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - With Cc = 0.5 pF, a 100 ke- hit drains the Cc node while OUT is saturated, the
       compensation current decays in about 22 us per pF, and ToT comes out near 8.3 us
       against the 8.8 us floor, with about 20 mV of undershoot after each large hit.
     - serious
     - Cc is a 1.35 pF MIM (30 um x 30 um) on the mirror node of ``krummenacher``.
     - tot bench at every corner (tot_longest, tot_monotonic); model_tot, whose model carries
       the Cc node as a state with its droop measured at each corner; ``make double-pulse``,
       recorded in ``doc/datasheet.rst`` (undershoot of 14.3 mV 10 us after 100 ke- at typical).
   * - DR2
     - Trim reach measured from the target's nearer side gives about 2.7 sigma, and an
       Ikrum/2 mirror of 0.5 x 4 um alone has a sigma of 9.5 mV.
     - serious
     - trim_reach is half the span between codes 0 and 15. Every mismatch contributor has at
       least 5 um2 of gate. LSB about 3.7 mV, unit current about 60 nA.
     - trim bench (30 samples, goal trim_reach_sigma) and ``tests/test_trim.py``, which
       checks the reach and residual arithmetic against a known answer.
   * - DR3
     - A diode biased from an ideal current source returns its own shot noise, so a CCCS
       copy of its current adds no noise and enc at 1 nA reads as at 0 nA.
     - serious
     - The sensor fixture copies the current of a resistor of 2kT/(q ileak), held at 0 V,
       into IN. Its tc1 keeps 2 q ileak at every temperature.
     - ``tests/test_sensor_noise.py``: a .noise run of the sensor fixture alone gives
       17.9 fA/sqrt(Hz) at 1 nA (0, 27 and 70 C) and nothing at 0 nA.
   * - DR4
     - A probe between ``csa`` and ``krummenacher`` leaves Cf closing the loop, measures only
       the Krummenacher loop, and cannot reach inside an extracted cell.
     - serious
     - ``preamp`` brings out AMP and OUT, ``pixel`` joins them, and ``pixel_open`` keeps them
       apart for the probe.
     - stability bench (phase_margin_deg, crossover_mhz) at every corner, on the extracted
       preamplifier.
   * - DR5
     - A starved inverter at 0.1 uA needs about 49 ns to take 9 fF of HIT to mid-supply.
     - serious
     - About 1.5 uA of starving current during edges, with the gain stage swinging to the
       rails so that the inverter idles at leakage.
     - toa and function benches at every corner, power bench at typical.
   * - DR6
     - A 10 ke- hit at slow_hot leaves the threshold at 0.17 mV/ns, and 20 mV of ripple makes
       HIT pulse two or three more times. The ripple bench injected no charge.
     - serious
     - Hysteresis of 10 to 15 mV at OUT in the gain stage. The ripple bench adds one 10 ke-
       hit and counts its extra edges as false hits.
     - ripple bench at every corner, trim codes 0, 8 and 15.
   * - DR7
     - A configuration of kind analog cannot include the kind models limits file.
     - serious
     - The drawn preamplifier has its own configuration ``signoff/preamp.toml`` of kind
       analog, which includes the locked ``signoff/preamp.limits.toml``.
     - ``signoff run signoff/preamp.toml`` in CI: DRC, LVS, capacitance extraction and the
       gain row on the extracted cell at every corner.
   * - DR8
     - The power bench read the bench VDDA source, which also feeds the PMOS masters, and
       reported about 21 uW.
     - minor
     - The pixel's VDDA and VDDD pins are read through 0 V sense sources after the split.
     - power bench.
   * - DR9
     - A MIM test capacitor tracks Cf over corners, hides the spread, and injects 90 ke- for
       100 ke- at bcs.
     - minor
     - The 5 fF test capacitor is an ideal bench element.
     - gain and tot benches at the slow and fast corners.
   * - DR10
     - At ff, 70 C, VDDA 1.08 V and VDDD 1.32 V the gain stage cannot turn off a VDDD PMOS,
       and the reverse order does the same to the TRIM inverters.
     - minor
     - A cross-coupled level shift into VDDD in ``disc``, and TRIM inverters on VDDD in
       ``trim_dac``.
     - ``make crossings`` with VDDA and VDDD at opposite ends at ss 70 C and ff 0 C, outside
       CI, recorded in ``doc/design_notes.rst``. The level shift is now a stateless pull-down
       against a PMOS whose gate sits on VSS, so no PMOS gate is driven from VDDA.
   * - DR11
     - At fast_hot, with IN resting near 0.18 V, a 100 ke- hit pulls IN to about 0 V and the
       leakage-compensation NMOS leaves saturation.
     - minor
     - The input device is sized so that IN rests near 0.3 V.
     - tot bench at fast_hot; the gain bench prints input_rest.
   * - DR12
     - At slow_hot with Cf at wcs, 0.3 fF of drawn coupling and the ballistic deficit, the
       gain is about 37.5 mV/ke- against 35, and a 1:1 VBPRE master adds its noise.
     - minor
     - The gain budget carries these losses. The bench masters have column-foot decoupling
       and the enc bench includes them.
     - gain and enc benches at every corner on the extracted preamplifier. Drawn coupling
       from IN to OUT besides Cf is 0.23 fF (``signoff extract``).
   * - DR13
     - A tot or startup deck with a 1 ns step over a millisecond needs over a million points.
     - minor
     - The tot and startup decks raise the maximum step during their quiet spans.
     - CI time at each landing.
   * - R1
     - At an end trim code the DAC splits the OTA branches unevenly, so the hysteresis and
       the discriminator delay move with the code. Only the trim bench named codes, so
       every other row could pass at code 8 alone.
     - serious
     - toa, ripple and function run at codes 0, 8 and 15 and report the worst. The
       hysteresis is measured at each of these codes and must stay below the 500 e-
       threshold with margin.
     - toa, ripple and function benches at codes 0, 8 and 15, and the rows hysteresis_margin
       and hysteresis_floor of ``signoff/pixel.toml`` (see DR15).
   * - DR14
     - toa at slow_hot with code 15 took 24.6 ns against 25 on the schematic, which left no
       room for the drawn preamplifier.
     - serious
     - Faster OTA loads (0.8u/1.2u) and a 2.4 uA gain-stage tail in ``disc``. Power at
       typical rose from 11.0 to 12.3 uW, under the 13.5 uW allowed. The time by stage is in
       ``doc/design_notes.rst``.
     - toa at codes 0, 8 and 15, every corner, on the extracted preamplifier; power at
       typical.
   * - DR15
     - The hysteresis reached 429 e- at slow_hot with code 0, so the release point sat
       71 e- above the baseline.
     - serious
     - The trip-to-release distance on the function bench's 50 mV/us VTHR ramp is held
       between 150 and 300 e- at every corner and code by the sizes of the steering switches
       and of Ih against the gain stage.
     - rows hysteresis_margin (at most 300 e-) and hysteresis_floor (at least 150 e-) of the
       function bench, and the ripple bench, at every corner.
   * - DR16
     - At Ikrum 10 nA a 10 ke- hit gave two HIT pulses and a ToT at 10 ke- below the one at
       3 ke-.
     - serious
     - The step at OUT reached TAIL through the gate-to-well capacitance of the pair, whose
       well sat on TAIL. The pair's well is now on VDDA (``doc/design_notes.rst``).
     - rows tot_monotonic_ikrum and tot_single_pulse_ikrum (Ikrum 1 and 10 nA) and
       tot_single_pulse (3 nA), every corner.
   * - DR17
     - The cross-coupled level shift sent 3 of 64 operating points into the transient
       fallback, needed a 0.25 us step at power-up and stopped a long run at the falling
       edge of HIT.
     - serious
     - A level shift with no state: one NMOS pull-down against a PMOS pull-up to VDDD.
       The startup deck runs at a 1 us maximum step.
     - row operating_point (the oppoint bench: every trim code at every corner, HIT low and
       high, with no transient fallback), startup at every corner.
   * - DR18
     - At slow_hot the 4.9 mV LSB alone gave 34 e- of quantization against 40, and the
       trim row runs at typical only.
     - minor
     - LSB of 4.2 mV (unit current 53 nA). ``make trim-corners`` runs the 30-sample search at
       slow_hot, fast_hot and at typical with 1 nA.
     - ``make trim-corners``, recorded in ``doc/design_notes.rst``.
   * - DR19
     - Leakage moves the baseline by 22 mV at 1 nA, so the trim span must hold mismatch and
       leakage together.
     - minor
     - The trim search takes the sample's leakage from the run, and ``make trim-corners``
       runs it at 1 nA. The datasheet gives the baseline against leakage from ``make curves``.
     - ``make trim-corners`` and ``make curves``, recorded in ``doc/datasheet.rst``.
   * - DR20
     - With 1 nA of leakage the discharge falls to (Ikrum - Ileak)/2, and ToT at 100 ke-
       rose from 9.6 to 14.4 us at typical.
     - serious
     - Nothing in the circuit. The tot bench runs at 1 nA as well, the model draws Ileak from
       IN, and the datasheet states the usable Ikrum against leakage (up to Ikrum/3).
     - rows tot_monotonic_leakage (every corner) and the stretch row tot_longest_leakage;
       ``make linearity`` at 0 and 1 nA; ``make curves`` (leakage.csv).
   * - DR21
     - A large hit pulls IN down, and the neighbour collects the inter-pixel capacitance times
       that swing, so a 500 e- threshold fires above about 1.5 fF at 30 ke-.
     - serious
     - The pixel-pair study records the induced charge and states the quiet capacitance: a
       30 ke- hit leaves its neighbour quiet up to 2 fF and fires it at 5 fF. The input clamp
       is left for after the specification is built.
     - ``make pair``, recorded in ``doc/datasheet.rst``.
   * - DR22
     - At fast_hot the Ikrum/2 mirror ratio is about 1.11, and a model with an ideal mirror
       is 5.5 % short. A fault inside a measured block is measured into the model.
     - serious
     - The measured discharge is a model parameter, and the model fault sits in the wiring
       above the blocks.
     - model_tot at every corner (the measured ratio is 1.11 at fast_hot and 1.14 at
       slow_hot), and the fault pad_across_feedback in ``spice/pixel.spice``, caught by
       model_tot. The bench prints the parameters that it measures.
   * - DR23
     - An LSB of 3.7 mV covers only about 2.6 sigma of mismatch and leakage together.
     - minor
     - LSB of 4.1 to 4.3 mV (4.2 mV at typical).
     - trim rows (dispersion_trimmed, goal trim_reach_sigma) and ``make trim-corners``.
   * - DR24
     - 20 mV peak-to-peak of 40 MHz ripple between the pixel's one ground and the sensor's
       return, with a 10 ke- hit, gave about 330 false hits in 10 us at every corner and code,
       because every edge put about 6 ke- into IN.
     - serious
     - Two grounds. VSSA carries the analog devices, the substrate and the pad shield, and is
       the reference of the sensor's return, the test pulse and the column generators. VSSD
       carries the sources of the VDDD devices, the HIT load and the TRIM drivers, and VBINV's
       master.
     - rows ripple (VDDA), ripple_digital (VDDD and VSSD in antiphase) and ripple_all_rails
       (VDDA and VDDD in phase, VSSD in antiphase), codes 0, 8 and 15, every corner.
   * - DR25
     - Power-up with 1 us and 100 us supply ramps gave one HIT pulse every time, and with a
       1 us ramp at fast_hot and code 0 a 0.2 us maximum step stopped the run at the falling
       edge of HIT.
     - moderate
     - The datasheet states the power-up pulse (one, falling 83 to 171 us after the ramp
       starts) and that the counting logic is cleared no earlier than 0.5 ms after power-up.
       The stopped runs are DR31.
     - rows startup and startup_fine_step (1 us and 0.2 us maximum steps), every corner,
       0 and 1 nA; the startup bench prints the power-up pulses and when HIT last falls.
   * - DR26
     - At 100 fF of sensor the time of arrival at slow_hot with code 15 passed 25 ns and ENC
       at slow_hot with 1 nA neared 110 e-.
     - moderate
     - None in the circuit. The datasheet gives gain, ENC and time of arrival against the
       sensor capacitance and the largest capacitance for which the rows hold.
     - ``make sensor-cap`` (25 to 150 fF, typical and slow_hot), recorded in
       ``doc/datasheet.rst``.
   * - DR27
     - A 300 ke- hit takes IN below ground, the Krummenacher mirror then conducts into IN,
       and ToT at 300 ke- is only 1.4 to 2.0 times ToT at 100 ke-.
     - minor
     - None yet. The datasheet states it and specifies ToT up to 100 ke-. The diodes of the
       Timepix3 front end's Krummenacher network are left for a later step.
     - ``make large-hit`` (100 and 300 ke-, every corner), recorded in ``doc/datasheet.rst``.
   * - DR28
     - The array's standard cells tie the substrate to VSSD, so part of its bounce reaches
       VSSA, the input device's body and the pad; a row with an ideal VSSA cannot see it.
     - serious
     - The tolerance is measured and stated as a requirement on the array's substrate taps
       and on the sensor's decoupling to VSSA. The substrate is tied to VSSA only.
     - ``make ground-bounce`` (typical and slow_hot, codes 0, 8 and 15), recorded in
       ``doc/datasheet.rst``.
   * - DR29
     - The DAC's steering gates followed VDDD and VSSD, so each ripple edge moved the current
       into DACP or DACN (3.5 mV spikes, 21 mV at slow_cold with code 0 and all rails).
     - moderate
     - The bit inverters on VDDD and VSSD feed two inverters on VDDA and VSSA, which drive the
       steering gates and hold no state.
     - rows ripple_digital and ripple_all_rails at codes 0 and 15 (and 8), every corner.
   * - DR30
     - The block benches fed DACP and DACN from ideal sources, against the rule that no ideal
       source stands between blocks.
     - serious
     - Each drawn block has its own configuration whose function row runs with that block the
       only extracted cell and the other two as schematic transistors. The discriminator's row
       is the pixel's function sequence. The DAC's row (``benches/trim_steps.sp``) steps the code
       from 0 to 15 with the DAC driving the discriminator's OTA and the preamplifier through
       0 V sense sources, and counts the steps of DACP less DACN that are not positive.
     - ``signoff run signoff/disc.toml`` and ``signoff run signoff/trim_dac.toml`` in CI, every
       corner.
   * - DR31
     - The release of HIT at power-up ran through only with a 2 fF wire estimate on HYS.
     - serious
     - HYS needs no capacitance: 288-run block sweeps stopped as often with 0.5, 2, 10 or
       50 fF on HYS. The runs stop where a long time step lands in the hand-over of Ih by
       the steering pair, in ngspice, and a smooth behavioural split of the same current
       hardly ever stops. HYS has no capacitor, the drawn discriminator gives it its extracted
       wiring, and every run sets trtol = 1 (``doc/design_notes.rst``).
     - rows startup (1 us) and startup_fine_step (0.2 us) at every corner and leakage; a
       144-run startup sweep of codes and maximum steps, recorded in ``doc/design_notes.rst``.
   * - DR32
     - Coupling from HIT to IN is not extracted, and about 23 aF would undo the smallest
       hysteresis at every release.
     - serious
     - ``spice/pixel.spice`` carries 5 aF from HIT to IN in every row, and a sweep records
       where double pulses start. HIT and TRIM must not pass under the pad or beside IN.
     - every row with the 5 aF; ``make coupling``, recorded in ``doc/datasheet.rst``.
   * - DR33
     - With 20 aF from HIT to IN at fast_hot every code's hysteresis was negative, yet the
       function bench printed a largest hysteresis of 0, because its largest value starts at
       0, and the margin row read it as met.
     - minor
     - The largest and smallest values start from the first code's result in
       ``benches/function.sp``, and the worst delay of ``benches/toa.sp`` from the first
       code's delay. The DAC step bench (``benches/trim_steps.sp``) starts its extremes from
       the first step.
     - function bench at every corner in CI (rows hysteresis_margin and hysteresis_floor);
       ``signoff sim signoff/pixel.toml function toa --corner typical`` gave 201 to 221 e- and
       20.9 ns, as before the change.
   * - DR34
     - Trains of 13.5 ke- hits above about 650 to 700 kcps hold OUT at the rail at Ikrum
       3 nA, and below that the baseline sags with the rate (-10 mV at 100 kcps), which moves
       the real threshold. No figure shows it.
     - serious
     - A count-rate study and a datasheet section with the counted fraction and the threshold
       shift against rate.
     - ``make count-rate`` (``benches/studies/count_rate.sp``, typical and slow_hot, Ikrum 3 and
       10 nA, 10 kcps to 1.5 Mcps), recorded in ``doc/datasheet.rst`` (Count rate): the
       threshold stays within 100 e- up to 98 kcps at typical and 3 nA, and the pixel stops
       counting near 1.2 Mcps.
   * - DR35
     - 0.27 to 0.36 of VDDA ripple reaches OUT from 1 to 31.6 MHz, and with all rails rippled
       false hits start at 55 mV peak-to-peak at fast_hot.
     - minor
     - The preamplifier step cuts the VDDA path. Not built yet.
     - rows ripple, ripple_digital and ripple_all_rails at 20 mV, every corner; the margin
       itself is not measured by any run yet.
   * - DR36
     - Trimmed dispersion at slow_hot is 34.1 e- over 30 samples, with the codes crowded
       around 6 and 7.
     - minor
     - A finer LSB or an offset centred on the middle code, with the preamplifier step. Not
       built yet.
     - ``make trim-corners`` on the drawn cells, recorded in ``doc/design_notes.rst``: 38.9 e-
       after trim at slow_hot, codes 5 to 9. Open until the preamplifier step.
   * - DR37
     - The startup bench ramps VTHR over a fixed 10 us and ignores ramp_time.
     - minor
     - VTHR ramps over ramp_time, which the deck reads back through a source, as the
       supplies and the bias references do.
     - startup rows at every corner in CI (10 us ramp); ``signoff sim signoff/pixel.toml
       startup --corner typical --at ramp_time=100u`` for the 100 us ramp: one power-up
       pulse and settled after 297 to 367 us at 0 and 1 nA, both maximum steps.
   * - DR38
     - HIT falls in about 10 ns with a shoulder, and a hit during the release gives a
       0.65 ns runt that reaches 0.52 V.
     - minor
     - The datasheet states the fall time and the runt, and that the counting logic must
       count only pulses of at least 1 ns or tolerate the runt.
     - the fall time from the function bench's waveforms of the CI run on the drawn cells
       (``doc/datasheet.rst``, Ports and biases); the runt itself is the review's figure and
       no run of the project measures it.
   * - DR39
     - Sign-off rests on trtol = 1. With the default one of twenty startup runs stops, and the
       figures of the others move by at most 0.6 us.
     - minor
     - Accepted. The design notes state the setting and its reason. A third drawing of the
       discriminator stopped one ToT run even at trtol = 1 and was set aside.
     - rows startup and startup_fine_step; ``doc/design_notes.rst`` (Runs that stop where the
       hysteresis switches, Third drawing set aside).
   * - DR40
     - The gate of the discriminator's XM14 sits on GAIN with its source on VSSD, so VSSD
       couples into GAIN (1.7 % at 31.6 MHz) and on to DACP.
     - minor
     - None in the drawing: M14 keeps its source on VSSD, now with its extracted wiring.
     - rows ripple_digital and ripple_all_rails on the extracted discriminator, every corner
       and codes 0, 8 and 15 (0 false hits in CI).
   * - DR41
     - ``make`` fails at its pip install on an externally managed system Python, so the
       README's set-up does not work with a plain PATH.
     - moderate
     - ``make`` creates a virtual environment in ``build/venv`` with the system's python3 and
       installs there, and .ci/run installs python3-venv. signoff's post scripts and command
       benches run ``build/venv/bin/python``.
     - .ci/run on a clean clone with an empty HOME, once with the machine's PATH and once
       with ``/usr/bin`` (Debian's externally managed python3) first on PATH.
   * - DR42
     - Both circuit faults of ``signoff/pixel.toml`` patch the pad estimate in
       ``spice/pixel.spice``, which leaves the netlist once the drawn top level is listed.
     - serious
     - Before the top level lands, both faults move to slips in ``layout/pixel.py``. The top
       level is not drawn yet, so the faults still patch ``spice/pixel.spice``.
     - the [[fault]] entries of ``signoff/pixel.toml``, which pass as they stand.
   * - DR43
     - The model bench builds block decks from the leaf subcircuits, which a flat extraction
       of the top level does not have.
     - moderate
     - The model bench keeps the leaf cells for its block runs and takes the drawn top level
       for its transistor hit. Not built yet; it runs on the three extracted leaf cells now.
     - model bench (model_tot) at every corner.
   * - DR44
     - With a constant-current discharge a hit during a pulse adds its whole ToT, so the
       pixel counts about 1 - n tau, not the paralysable exp(-n tau).
     - moderate
     - The count-rate reference replays the seeded train with the measured ToT; the
       paralysable curve is printed beside it.
     - ``tests/test_count_rate.py`` (replay and paralysable curve on hand-counted trains), and
       the study's CSV: at 100 and 300 kcps the counted fraction lies within one Poisson error
       of the replay at both corners and Ikrum. Above 300 kcps the pixel counts more than the
       replay, because the baseline falls and each pulse shortens (datasheet, Count rate).
   * - DR45
     - While OUT stays high the net discharge rises toward Ikrum over tens of microseconds, so
       the counted fraction near 0.7 to 1 Mcps depends on the train's length.
     - minor
     - Trains of at least five Cc time constants, counted after the first three, with the
       first 20 us recorded apart. The trains last 400 us against a measured 15 to 19 us.
     - ``make count-rate`` at 1 Mcps and 1.5 Mcps, typical and slow_hot, with its burst
       columns; the study fails a train shorter than five time constants.
   * - R2
     - The datasheet quoted ramp trip-to-release as hysteresis, 50 mV/us sweeps as slow
       crossings, extracted dispersion as the schematic row, and no bias masters.
     - minor
     - Documents corrected.
     - function, coupling and trim runs as recorded; ``benches/fixtures/bias.spice``.
