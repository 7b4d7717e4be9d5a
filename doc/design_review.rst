Design review
=============

The plan was reviewed before design work started, by reading the requirements and the plan
only. Each finding below came with a concrete failing case, and the plan carries its fix. The
last column names the test or run of this project that covers it. A second reading of the plan
added the finding R1 on the trim end codes.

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
     - tot bench at every corner (tot_longest, tot_monotonic). The Verilog-A model and the
       double-pulse sweep are not built yet and stand in ``signoff/pending``.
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
     - stability bench (phase_margin_deg, crossover_mhz) at every corner.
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
     - The drawn preamplifier gets its own locked limits file of kind analog when the layout
       is started.
     - Not covered yet. The layout has not been started, and ``signoff/pending`` lists it.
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
     - Block benches of ``disc`` and ``trim_dac`` with the supplies at opposite ends,
       outside CI (see ``doc/design_notes.rst``).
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
     - gain and enc benches at every corner (schematic until the preamplifier is drawn).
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
     - toa, ripple and function benches at codes 0, 8 and 15, and the row hysteresis_margin
       of ``signoff/pixel.toml``. toa and function hold at every corner. The hysteresis is
       429 e- at slow_hot and 352 e- at slow_cold against 350, so the row stands in
       ``signoff/pending``.
