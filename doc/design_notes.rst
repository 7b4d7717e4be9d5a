Design notes
============

Each entry is a design failure that was met on the way, with its cause and the fix. Figures come
from the block benches in ``benches/block`` at the corner named, on the schematic.

Preamplifier
------------

Gain 13 % above Q/Cf
   With the Krummenacher pair at 0.5u/10u the gain at typical was 60.5 mV/ke-, against about
   53 mV/ke- for Q/Cf. The kit's PSP model gives the long VFBK-side device a drain-to-source
   transcapacitance of about -2.1 fF, and with TAIL following OUT about -1 fF of it sits
   across Cf (an AC run gave an effective Cf of 1.97 fF). The pair is now 1u/5u, with the same
   area for matching, and the gain is 45 mV/ke-. Note that the gain depends on the pair's L.

Ikrum/2 mirror out of balance at fast_hot
   A single 0.5u/10u diode needs only 24 mV of Vgs at 1.5 nA, so it sat in triode while its
   mirror on IN was saturated (1.87 nA against 1.14 nA). The baseline rose by 18 mV at 0 nA
   and 48 mV at 1 nA, and ToT at 100 ke- grew to 11.7 us. Each device is now a stack of ten
   0.5u/1u segments in series. The halo implant raises Vt in the short segments, so the gate
   node sits at 76 mV, and the baseline now rises by 4 mV at 0 nA.

Induced gate noise of a long mirror
   A 0.3u/20u mirror added about 33 e- through its induced gate noise, and ENC was 81 e- at
   typical. The segmented stack above has a shorter total length and removed most of it.

Leakage shot noise lost in a behavioural resistor
   The noise resistor of the sensor fixture was first written with ``temper`` in its value.
   ngspice then turns it into a behavioural resistor, which makes no noise, so ENC at 1 nA
   silently read as at 0 nA. The fixture now sets the resistor at 27 C and gives it
   tc1 = 1/300.15, which keeps 2 q ileak at every temperature.

No noise output after a narrow save
   A ``save`` of a few nodes before ``noise`` leaves ngspice with no noise vectors. The enc
   bench saves everything for its noise run.

Two HIT pulses at Ikrum 10 nA
   With the Krummenacher pair's n-well on TAIL, a 10 ke- hit at typical with Ikrum 10 nA made
   OUT peak at 0.84 V and fall back to 0.48 V within 40 ns, more than five times faster than
   Ikrum/2 on Cf allows. The gate-to-well capacitance of the OUT-side device carried the fast
   step at OUT into TAIL, which rose by 120 mV, and the VFBK-side device then emptied that
   charge into IN. The pair's well now sits on VDDA. TAIL rests 70 mV higher (0.77 V at typical,
   0.82 V at slow_cold, which still leaves 0.26 V across the tail device), and the same hit
   falls at 1.45 mV/ns against 1.67 mV/ns for 5 nA on 3 fF. ToT at typical is now monotonic with
   one HIT pulse at Ikrum 1, 3 and 10 nA (``signoff sim`` of the tot bench at typical,
   slow_hot and fast_hot, schematic): 28.7, 9.59 and 2.92 us at 100 ke- at typical.

Discharge slowed by leakage
   With 1 nA of leakage the OUT-side pair device rests at (Ikrum - Ileak)/2, and Cc holds the
   mirror there during a hit, so the discharge falls from 1.5 to 1 nA. ToT at 100 ke- at
   typical is 14.3 us against 9.59 us at 0 nA (tot bench, schematic). The tot bench therefore
   also runs at 1 nA, where ToT stays monotonic. The 8.8 to 13.2 us range of the specification
   holds at 0 nA, and is printed at 1 nA as a stretch row.

Discriminator
-------------

Latch gain stage too slow
   The first gain stage had diode and cross-coupled NMOS loads and fed the level shift
   directly. Its low node rests at about 20 mV and has to climb about 0.25 V on a small excess
   current before it regenerates, so the delay was 24 to 28 ns. The gain stage now has a
   mirror load, and the hysteresis comes from a small current Ih that is steered into DACP or
   DACN by the output state.

Short latch devices halve the hysteresis
   At L = 0.5 um the cross-coupled latch gave 6.4 mV of hysteresis instead of 12.3 mV, because
   DIBL at the unequal drain voltages moves the diode-to-latch ratio. That topology was dropped.

Long level-shift PMOS on a switching node
   A 0.15u/8u cross-coupled PMOS put 15 to 20 fF of gate on SHN. The level shift now uses small
   cross-coupled devices under long current limiters whose gates sit on VSS.

Fixed steering reference leaks Ih
   Steering Ih with a switch gated from a 0.2 V reference let it conduct at rest, because the
   switch sources sit near 0.55 V, and the hysteresis fell to 7 mV. Both switches are driven
   from the output state (GAIN and GAINB).

Hysteresis current that does not track the tail
   A narrow 0.45u source for Ih against a single-finger 8u tail moved by about 12 % over the
   corners and spread the hysteresis over 8.1 to 14.7 mV. The tail is now 14 fingers of 0.5u
   and the Ih source is one such finger, and the spread is 8.7 to 12.9 mV.

Operating point of the whole pixel
   Each block reached its operating point alone, but the whole pixel often did not: direct
   Newton, gmin stepping and source stepping failed, and ngspice's transient fallback either
   took about 20 s or stopped with 'timestep too small'. The hysteresis switches M7 and M8 were
   driven by GAIN and by GAINB from the M14/M15 inverter, so that inverter sat inside the
   hysteresis loop and raised its gain at the trip point from about 3 to about 300. Whenever
   the preamplifier's OUT crossed VTHR during stepping, the continuation failed. M8 is now
   gated by MIR, so M7 and M8 form one pair steered by the gain stage alone, and Ih is 0.20 uA
   (M6 0.7u/2u) to keep the hysteresis at 9 to 13 mV. The operating point then converged by
   gmin stepping at every corner for codes 0, 8 and 15, in 1 to 2 s, but a few mid codes at
   slow_cold and slow_hot still fell back (3 of 64 code and corner cases). They came from the
   cross-coupled level shift (see "Cross-coupled level shift holds a state" below).

Hysteresis steered by the output state
   Gating M7 and M8 from HIT and SHN makes the hysteresis exactly 2 Ih / gm, and it tracked
   well (10.3 mV at slow_hot against 10.5 mV at fast_hot). The whole pixel then had no
   operating point at three of four codes tried at slow_cold, and even the transient fallback
   stopped with 'timestep too small', because the steering loop has a gain in the hundreds.
   Gating one switch that way failed too. M7 and M8 stay on GAIN and MIR.

Soft steering takes part of the hysteresis
   A DC sweep at slow_hot showed that switching Ih moves DACN - DACP by 23 mV, but the gain
   stage's own switching window takes about 14 mV of it, so the static hysteresis was 7 mV
   against 19 mV for 2 Ih / gm. The share depends on the gain stage's loop gain, so the
   hysteresis grows faster than Ih. It is set by trial with Ih at one and a half fingers of the
   OTA tail (M6 0.75u/2u, about 0.2 uA).

Ramp delay counted as hysteresis
   The function bench reads trip and release on a VTHR ramp of 50 mV/us, so the
   discriminator's delay adds to the distance between them. On the first cut a ramp ten times
   slower gave 301 e- instead of 417 e- at slow_hot. The rows hysteresis_margin and
   hysteresis_floor therefore bound the distance on that ramp, and on the drawn cells the
   static hysteresis is smaller (datasheet, Performance).

Cross-coupled level shift holds a state
   The level shift was a cross-coupled PMOS pair on 0.5 fF nodes under long limiters. It sent
   three of 64 operating points into the transient fallback, needed a 0.25 us maximum step at
   power-up, and stopped a long run with 'timestep too small' at the falling edge of HIT. It is
   now a single NMOS pull-down (M14, 1u/0.5u) gated by GAIN against a PMOS pull-up to VDDD
   (M15, 0.15u/6u) whose gate sits on VSS. It has no state, carries 0.6 to 1.2 uA only while
   HIT is high, and no PMOS gate is driven from the VDDA side, so neither supply order leaves
   a device half on. With it every trim code at every corner reaches its operating point by
   dynamic gmin stepping (oppoint bench), and HIT stays below 0.1 mV at rest with VDDA and
   VDDD at opposite ends at fast_hot.

Minimum hysteresis switches stop the power-up run
   With the 1 us maximum step, the power-up run at typical with 1 nA stopped with 'timestep
   too small' at 139.9 us, when OUT came down from the rail through the first release of HIT.
   Switches of 0.3u/0.3u instead of 0.15u/0.13u removed it. This was found by trial and the
   cause inside the devices is not known.

Power-up run stops at the release of HIT
   After the gain-stage mirror grew, the power-up run at slow_cold with 1 nA stopped again
   with 'timestep too small' at 170.5 us, where OUT falls from the rail through VTHR and HIT
   is released. Each of four small changes let it through (wider Ih switches, the old mirror,
   more Ih, or more capacitance on HYS), so the event is numerically marginal rather than
   a fault of one device. HYS, which joins M6, M7 and M8, was given 2 fF instead of its 0.5 fF
   wiring estimate, and all eight startup runs then finished at a 1 us maximum step. That only
   moved the run's time points, as the next entry shows.

Runs that stop where the hysteresis switches
   Once 5 aF joined HIT to IN, the power-up run stopped again, at fast_hot with 1 nA and a 1 us
   step. With the ground split and HYS still at 2 fF, a sweep of the startup bench over every
   corner, codes 0, 8 and 15, 0 and 1 nA and maximum steps of 0.15, 0.2, 0.3, 0.5, 0.7 and 1 us stopped with
   'timestep too small' in 15 of its 144 runs, always at a HIT edge. To find the cause we built a
   block deck (disc and trim_dac with the column biases and the HIT load, OUT driven by a source
   ramp at 0.03 to 1 V/us through the trip and release points) and ran it at every corner, codes
   0, 8 and 15 and maximum steps of 0.2, 0.5 and 1 us, rising and falling, 288 runs a variant:

   .. list-table::
      :header-rows: 1

      * - Variant
        - Runs stopped of 288
      * - as signed off (2 fF on HYS)
        - 21
      * - 0.5, 10 or 50 fF on HYS
        - 20, 12, 14
      * - 5 fF more on GAIN and MIR
        - 24
      * - M7 and M8 1u long, 1u wide, or with their bodies on HYS
        - 18, 21, 20
      * - M6 an ideal 0.2 uA source, or half of Ih
        - 21, 13
      * - M7 alone with twice Ih, M8 removed
        - 8
      * - ideal capacitors for the kit's MIMs
        - 15
      * - trapezoidal integration, a 1e12 ohm shunt on every node, ``newtrunc``, or four
          Newton iterations a step
        - 27, 20, 21, 21
      * - no Ih (M6 off)
        - 0
      * - M6, M7 and M8 replaced by a smooth split of the same 0.2 uA, I = Ih / (1 +
          exp((GAIN - MIR) / 40 mV)) into DACP and the rest into DACN
        - 2
      * - the truncation error tolerance trtol at 1 instead of 7
        - 5

   The runs stop where the steering pair M7 and M8 hands Ih over. They stop when a long step
   lands in that regenerative switching, and then every retry from that point fails down to
   1e-18 s. Maximum steps of 5, 20 and 50 ns stopped 2 of 216 runs. Neither HYS nor any other
   node needs more capacitance, and the sizes of the pair do not matter. The same function,
   written as a smooth current split, hardly ever stops, so the circuit is sound and the
   failure lies in how ngspice steps through the switching of these transistor models.

   HYS therefore keeps a 0.5 fF wiring estimate like its neighbours, and the drawn cell will
   carry its extraction. The fix is in the step control: every sign-off and study run sets
   trtol = 1, so the integrator takes shorter steps where node charges bend and meets the
   switching on a short one. With it the same 144-run startup sweep finished every run, and the
   settling time of each corner, leakage and code agreed within 0.9 us over the six maximum
   steps (``signoff sim signoff/pixel.toml startup`` with ``--at max_step`` and ``--at code``).
   The block deck still stopped 5 of 288 times at trtol = 1, and four of the 36 ToT runs of
   ``make coupling`` stopped at a 20 ns step and went through at 5 ns, so the margin is not
   unlimited, and the studies outside CI that take long steps retry at a shorter one. The
   startup bench runs at a 1 us and at a 0.2 us maximum step in sign-off (rows startup and
   startup_fine_step).

Time of arrival at slow_hot
   The first cut took 25.8 ns at slow_hot with code 15 once the Krummenacher wells moved to
   VDDA, against 22 ns to be reached before layout. The time was split as below, from the
   injection edge at 200.5 ns (``signoff sim`` of the toa bench, schematic). The OTA's diode
   loads went from 0.4u/2.4u to 0.8u/1.2u (same area, about 18 uS, DACP settles in about
   half the time) and the gain-stage tail from 1.2 to 2.4 uA, which bought most of the gain
   stage's time. Power at typical rose from 11.0 to 12.3 uW.

   .. list-table::
      :header-rows: 1

      * - Case
        - OUT at VTHR
        - DACP = DACN
        - GAIN at 0.3 V
        - SHN at VDDD/2
        - HIT at VDDD/2
      * - slow_hot, code 15, first cut
        - 9.58
        - 15.64
        - 22.08
        - 25.06
        - 25.81
      * - slow_hot, code 15, now
        - 9.43
        - 14.82
        - 17.05
        - 19.52
        - 20.43
      * - typical, code 8, first cut
        - 8.85
        - 12.68
        - 18.59
        - 20.82
        - 21.20
      * - typical, code 8, now
        - 8.54
        - 11.91
        - 15.37
        - 17.20
        - 17.63

   Times are in ns. A wider M14 with a weaker M15 was tried and was slower, because the gate
   load on GAIN cost more than the faster switching gained.

Untrimmed dispersion doubled by the gain stage
   After the faster OTA loads went in, the 30-sample trim run at typical gave an untrimmed
   dispersion of 268 e- rms against 143 e- before, and a half span of 743 e-, so the reach
   was 2.77 sigma against 3. The OTA's gain fell from about 2 to 1.3, so the offset of the
   gain stage, which is divided by it, counted far more, and its mirror (M12, M13) was only
   0.5u/0.5u. Mirror devices of 1u/1u gave 200 e- and 3.67 sigma, and a wider pair
   (M10, M11 at 2u/0.4u) on top gave 192 e-. A 1.5u/1u mirror with a 3u/0.4u pair gave 179 e-
   but 23.9 ns of toa at slow_hot. We kept the 1u/1u mirror alone (toa 22.1 ns at slow_hot on
   the extracted preamplifier, 21.1 ns on its schematic). The larger mirror raised the gain
   stage's gain and with it the trip-to-release distance on the function bench's ramp
   (324 e- at slow_hot), so Ih was trimmed from 0.75u to 0.65u of M6, for 173 to 277 e- over
   the corners and codes (``signoff sim`` of function and trim, extracted preamplifier).

Trim DAC
--------

Unit source at the edge of saturation
   With the cascode master at 0.5u/20u and 60 nA the unit source kept only 0.18 V of Vsd,
   close to its Vdsat. The cascode master now carries 120 nA, the source keeps 0.26 to
   0.29 V, and the cascode still has 0.215 V at slow_cold with DACP at 0.6 V.

Short cascode master
   A 0.5u/4u cascode master at 60 nA left the unit source about 0.08 V, and the unit current
   fell from 60 nA to 46 nA. The fixture's master is 0.5u/20u at 120 nA.

Grounds
-------

One ground under the counting array
   The signed-off pixel had one ground, VSS, which also carried the sources of the VDDD
   devices and the HIT load. With 20 mV peak-to-peak of 40 MHz square ripple between VSS and the
   sensor's return, every edge put 50 fF x 20 mV = 1 fC (about 6 ke-) into IN, and a 10 ke- hit
   under that ripple gave about 330 false hits in 10 us at every corner and code. The ground is
   now split. VSSA carries the CSA, the Krummenacher mirror, the OTA and gain-stage loads, the
   NMOS bias decoupling, the pad's shield and every substrate tie, and the benches refer the
   sensor's return, the test pulse and the column generators to it. VSSD carries the sources of
   the level-shift pull-down (M14), the starving device (M18), the pull-up's gate (M15), the
   DAC's bit inverters and the decoupling of VBINV, whose column master now sits on VSSD too.
   Every NMOS body stays on VSSA, so the extraction will see one substrate net. The benches feed
   TRIM from kit buffers (sg13g2_buf_1) on VDDD and VSSD, as the array's logic would, and HIT
   drives its sg13g2_inv_1 on the same rails. The rows ripple_digital (VDDD and VSSD in
   antiphase) and ripple_all_rails (VDDA and VDDD in phase, VSSD in antiphase) give no false hit
   at any corner or code (``signoff sim`` of the ripple bench, extracted preamplifier).

Steering gates on the digital rails
   The DAC's steering switches are PMOS whose gates the bit inverters drove to VDDD or VSSD. The
   on-switch's source follows its gate, so each ripple edge on VSSD moved the current into DACN
   (code 0) or DACP (code 15) for a few nanoseconds. Each bit now has its inverter on VDDD and
   VSSD, which takes the TRIM level, and two inverters on VDDA and VSSA behind it that drive the
   two switch gates. The first of them takes a VDDD level at its input and holds no state. A
   steering gate then sits on VSSA or VDDA, and neither moves with the digital rails.

Preamplifier layout
-------------------

``layout/preamp.py`` draws the cell at 50.4 um x 32.6 um (1642 um2), about 4 % over the
planned 45 um x 35 um. Cc covers the left of the cell, and two columns of 8 um capacitors the
right. Cf sits in the lower slot of the first column, over the CSA input device, whose fingers
lie between two dummies in a p+ ring on VSS. The Krummenacher pair is eight 0.5u/5u halves in
the order dummy A B B A dummy, in one n-well with the tail, and the twenty Ikrum/2 segments
alternate diode and mirror between two VSS dummies. The extraction
(``signoff extract signoff/preamp.toml preamp``) gives 4.05 fF of wiring on IN, 1.34 fF on AMP
and 4.31 fF on OUT, 0.225 fF from IN to OUT besides Cf and 0.020 fF from AMP to IN.

TopMetal1 over a small MIM
   TopMetal1 needs 1.64 um of width and space over a MIM too, so the 1.36 um Cf carries a wider
   TopMetal1 patch, and every top plate needs a 1.64 um tab to its own landing. The tabs set
   the gaps between the capacitors and most of the extra width. The patch's edges over Cf's
   bottom-plate margin couple about 0.19 fF from OUT to IN, which no drawing can remove. A VSS
   strip on Metal5 between Cf's bottom plate and the OUT landing took another 0.06 fF off.

Long OUT wire
   The first floorplan ran OUT 30 um on Metal4 under the VSS plate, for 10 fF on OUT. The pair
   now sits in a compact block beside Cf, and OUT carries 4.3 fF. Rotated 5 um gates couple
   along their whole length, so the pair's OUT gates keep a wider space to their neighbours.

Kit via stacks and taps
   The kit's ``via_stack`` leaves the metals in between under their minimum area, so the
   script adds 0.39 um pads, and each gate contact gets a 0.31 um Metal1 pad for the 0.09 um2
   minimum. Abutting PMOS devices need one pSD drawn over the row (pSD.b), and each ntap1
   draws nBuLay, so ntaps keep 1.5 um apart (NBL.b).

Discriminator and trim DAC layout
---------------------------------

``layout/disc.py`` draws the discriminator at 25.7 um x 21.4 um (550 um2) and
``layout/trim_dac.py`` the DAC at 26.2 um x 19.6 um (514 um2), both from the kit's PCells with
their decoupling MIMs over the devices. In the discriminator the OTA pair is one diffusion in
the order A B B A between dummies, in its own well on TAIL, and OUT and VTHR leave the bottom
edge side by side with 1.9 and 1.7 fF of wiring and 0.33 fF between them. The loads, the
gain-stage pair (in its well on TAILG) and the mirror are each one diffusion between dummies,
and the hysteresis switches, Ih and the level-shift device sit on top of the gain stage. The
output stage lies under C2, with M15 and M16 in a well on VDDD. In the DAC the 15 units and
their cascodes form one row in the order 3 2 3 1 3 2 3 0 3 2 3 1 3 2 3 between dummies, the
steering switches lie in one row above, and the bit inverters sit in a well on VDDD under the
TRIM pins. The figures below come from ``signoff extract`` of each cell and from
``signoff sim signoff/pixel.toml toa --corner slow_hot`` on the pixel with all three cells
extracted.

Time of arrival with the discriminator drawn
   With the wire estimates removed and no layout, the pixel's time of arrival at slow_hot was
   21.0 ns (code 15). The first drawing of the discriminator followed the placement table
   literally and put the hysteresis switches beside the OTA loads, on the far side of the
   cell from the gain stage. GAIN and MIR, which gate M7 and M8, then ran 16 um across the
   cell on Metal4 and carried 7.5 and 5.7 fF (2.7 fF of it between them), against 0.5 fF
   each in the estimates. GAIN is the gain stage's high-impedance output and near threshold
   it moves with a small differential current, so each femtofarad costs about 0.9 ns. The
   time of arrival was 28.6 ns at slow_hot, over the 25 ns limit, and the function bench
   measured 333 e- of hysteresis there, since it reads trip and release on a ramp of
   0.05 mV/ns and a slow discriminator adds its delay to both. Rerunning with the GAIN and
   MIR wiring scaled to 30 % in a copy of the extraction gave 23.9 ns. A second drawing put
   the switches, Ih and the level shift on top of the gain stage, with GAIN and MIR climbing
   on opposite sides of the stack at 1.8 and 2.5 fF, for 23.1 ns. This is the drawing that
   is signed off.

DACP and DACN side by side
   The DAC's DACP and DACN buses first ran 25 um side by side on Metal2, with 3.8 fF between
   them. They move in antiphase, so that coupling loads each side of the OTA about twice.
   Removing it from a copy of both extractions saved 0.6 ns. DACN now runs on Metal3 and
   DACP on Metal2, 0.5 um apart, with 1.15 fF between them.

Where the rest of the time goes
   With the signed-off drawing the time of arrival at slow_hot is 20.3 to 23.1 ns over codes
   0, 8 and 15 (23.1 ns at code 15), 1.1 ns over the 22 ns aimed at and 1.9 ns inside the
   25 ns limit. Scaling each net's wiring in a copy of the extraction gave its cost, on the
   third drawing below (SHN on this one): 0.92 ns per fF on GAIN, about 0.34 on SHN, 0.22 on
   OUT, 0.14 on MIR, 0.13 on HIT, 0.09 on DACP and 0.04 on TAILG. So the 2.1 ns over the bare schematic is mostly GAIN's 1.8 fF (about
   1.7 ns), and the rest is spread over SHN, MIR, OUT and the 6 fF that DACP and DACN carry
   in each cell (2.1 fF of DACP lies to TAIL inside the pair).

Third drawing set aside
   A third drawing stacked the mirror between the gain stage and the switches, aligned the
   drains so that GAIN was one Metal1 line from the gain stage through the mirror to M7's
   gate, took MIR to M8's gate in poly, and split the gain pair into four fingers so that GAIN
   and MIR were inner strips. GAIN carried 1.0 fF and MIR 1.6 fF, and the time of arrival at
   slow_hot was 19.9 to 22.1 ns, with every function and toa run passing. In its CI run,
   however, the ToT run of 100 ke- at fast_hot with Ikrum 1 nA stopped with 'timestep too
   small' at 32.9 us, at the release of HIT, so rows tot_monotonic_ikrum and
   tot_single_pulse_ikrum had no value. It is the stop of the hysteresis hand-over seen
   before (Runs that stop where the hysteresis switches), met here on other node
   capacitances, and the second drawing, which ran every row, is kept. Taking the third
   drawing needs that run to pass first, with the same step control as every other run.

Ripple run without wire loads
   A sign-off run of the pixel with the schematics stripped of their wire loads, before any
   layout existed, stopped one ripple run at typical with 'timestep too small' at 7.46 us.
   The runs on the extracted cells, with every ripple and startup row at every corner, ran
   through, in a run on the first drawing and in the CI run of the final one.

Dispersion with the drawn cells
   With the same 30 seeds, the dispersion before trim fell from 187.1 e- (disc and DAC as
   schematics) to 129.3 e- (all three drawn), and after trim it rose from 26.1 to 28.5 e-.
   The drawings split the OTA tail, the OTA pair, the gain-stage tail and the DAC units into
   parallel devices, and each takes its own mismatch draw, so every sample is a different
   pixel. Whether that alone explains a drop of a third, about 2.5 standard errors for 30
   samples, was not checked.

Wells and taps
   The kit draws nBuLay inside any n-well wider than 3 um, so the well taps and edges of both
   cells are placed for NBL.a, NBL.c and NBL.d, and each PMOS lies within 20 um of a well tap
   (LU.a), which costs the DAC a 1 um tap at each bottom corner. Every substrate tap is on
   VSSA. VSSD is metal only, and its NMOS keep their body on the VSSA substrate. In the
   discriminator the output stage's NMOS have no substrate tap beside them and rely on the
   taps of the load and mirror rails. The kit's DRC passes, but a tap beside them is the
   first thing to add when the cell is next redrawn.

Model
-----

The Verilog-A model (``model/pixel_fe.va``) takes its parameters from block runs of the model
bench (``pixfe/model.py``). The figures below come from ``signoff sim signoff/pixel.toml model``
at the corner named, with the extracted preamplifier.

Saturation clipped by limexp
   The first saturation knee was ``out_max - w ln(1 + limexp((out_max - V) / w))`` with w = 10 mV.
   limexp turns linear above an argument of about 80, so the knee bent 0.8 V below out_max, and
   the operating point put the charge node at -2.53 V. A 10 ke- hit then moved OUT by 2 mV. The
   knee is now the exact softplus with a branch on the sign of its argument, and the sigmoids are
   written with tanh. The virtual ground had been changed from a current probe of a voltage branch
   to a 1 mS conductance at the same time, before the cause was found, and stays so.

Interleaved waveform columns
   wrdata with more than one vector writes a time column before each of them unless
   ``wr_singlescale`` is set. The discriminator run read OUT minus VTHR as 1.2 V and found no
   HIT edge. Every deck of the model bench now sets it.

Model 3 % short at typical
   With Cf taken from the peak of a small hit (3.12 fF) the model's ToT at 10 ke- was 1138 ns
   against 1175 ns on the transistors. OUT fell at 0.49 mV/ns in the model and 0.38 mV/ns on the
   transistors, and all of the 37 ns was spent between 100 mV above the baseline and the release
   point. An AC run with IN held gave 2.58 fF from OUT into IN at rest and 3.63 fF with the
   OUT-side pair device off. TAIL follows OUT while both pair devices conduct and takes its charge
   from the tail current, and once the OUT-side device is off its gate charge reaches IN through
   the VFBK side. The capacitance fits cf + c_gate s^2 - c_tail s (1 - s) in the VFBK side's share s
   to within 0.01 fF (3.15, 0.44 and 2.73 fF), and the model carries that charge. The CSA's gain
   of 371 at rest also holds 0.385 fF worth of charge on the 143 fF at IN (the input device alone
   is 77 fF). With both, the error at 10 ke- is -1.1 % at typical and between -1.4 % and +0.1 %
   over the corners.

Model fires early in threshold scans
   With the pair's charge following OUT at once, the model's peak for a small hit was too high,
   and ``make scan`` found it firing from 458 e- at a 500 e- threshold where the transistors need
   543 e- (typical). The pair's capacitance is measured between the Cc and TAIL poles, and a hit's
   rise of a few nanoseconds outruns the TAIL node. The model now moves the pair's charge behind a
   lag of c_tail n UT / Ikrum (about 25 ns at 3 nA), which the measured parameters give. At
   typical the model's gain at 1 ke- is 43.4 mV/ke- against 44.9 mV/ke- on the preamplifier
   block, the scan boundary is 507 e- against 543 e- (2032 e- against 2128 e- at 2000 e-), and
   the ToT error at 10 ke- moved from -1.2 % to -1.7 %.

Trim bits swapped, HIT stuck at slow_hot
   The first candidate for the model fault swapped TRIM2 and TRIM3 in ``spice/pixel.spice``.
   Code 8 becomes code 4 and the threshold falls by 16.8 mV. That moved ToT at 10 ke- by 18 % at
   three corners, but at slow_hot the 500 e- threshold is only 19.8 mV above the trip point, so
   HIT stayed high at rest and the bench stopped, which does not count as a catch. The fault now
   draws the bump-pad load from IN to OUT instead (``tests/faults/pad_across_feedback.patch``),
   which moves the model error to 14.6 % to 23.2 % at every corner.

Tools
-----

xschem with the wrong kit
   The shell's ``PDK`` named another kit, so the kit's xschemrc stopped before the project's
   symbol folder was added and the sub-cells came out missing. The Makefile sets
   ``PDK=ihp-sg13g2`` for xschem.

Commented top cell
   xschem comments out the ``.subckt`` line of its top cell by default, and a deck cannot
   instantiate it. The Makefile netlists with ``top_is_subckt`` set and checks the line.

ngspice control vectors
   A vector made with ``let`` lives in the plot of the last analysis and is gone after the
   next one, so the decks keep the gain, the levels and the worst figure in ``set``
   variables. In a ``let`` line ``>`` redirects the output to a file (``let x = d > 5``
   writes a file named 5 and gives x = d), so every comparison is written ``gt`` or ``lt``.

Column bias that holds the pixel off at power-up
   The nanoamp masters (VBKRUM at 3 nA) had 100 pF of column-foot decoupling to VDDA. At
   power-up the capacitor holds the gate at VDDA, and 3 nA needs about 10 ms to pull it down,
   so the Krummenacher tail stayed off and OUT sat at the rail for the whole startup run.
   The VBKRUM master is now ten fingers of the pixel device fed 30 nA, and the nanoamp lines
   get 10 pF. The startup bench at typical then settled in 255 us (0 nA) and 327 us (1 nA),
   on the schematic of that day (``signoff sim``, before the later discriminator change).

Startup transient stops at some corners
   The power-up run from rest stopped with 'timestep too small' at the supply node, at 174 us
   at slow_cold with 1 nA and at 88 us at fast_hot with 0 nA, when the maximum step was 1 us
   or 0.5 us, and the deck ran at 0.25 us. The cause was the cross-coupled level shift (see
   the discriminator entries). Since it was replaced, the startup deck runs at a 1 us maximum
   step at every corner.

Trim search time
   A VTHR sweep at every code, each from its own operating point, took 100 s for one sample,
   because every operating point costs seconds. The trim search now steps through all codes
   in one transient, coarsely and then finely.

Runs outside CI
---------------

The studies used to write their own decks in Python, with a corner header of their own and the
preamplifier's extraction included by its path, so the discriminator and the DAC stayed
schematics in them after they were drawn. Every study is now a plain deck with parameters (or
a row bench), run through ``signoff sim`` on ``signoff/studies.toml``, which includes
``signoff/pixel.toml`` and adds the crossings. ``signoff run`` was checked first with a bench
that no row names: it reports "not run, as no row uses them" and runs nothing, so the study
benches cannot slow CI. The first run of each study on the drawn cells moved these figures
against the datasheet before it:

* Sensor capacitance: the rows hold up to 75 fF at typical and 50 fF at slow_hot, down from
  100 and 75 fF. The time of arrival rose by 0.8 to 1.3 ns at every sensor, the cost of the
  drawn discriminator's wiring, and 25 ns now falls between 75 and 100 fF at typical and
  between 50 and 75 fF at slow_hot. Gain and ENC moved by less than 0.4 mV/ke- and 1 e-.
* Crossings: the time of arrival rose by 0.7 to 1.1 ns, to 23.34 ns at its worst.
* Curves: the timewalk from 1 to 100 ke- rose from 14 to 14.6 ns at typical and from 15 to
  16.2 ns at slow_hot, and 0.6 ke- arrives after 34.1 to 38.8 ns instead of 32 to 37 ns. ToT and
  the leakage table are unchanged to the digits shown.
* Linearity: at 1 ke- and 10 nA the model is now 4.1 to 5.9 % short, against 11 to 13 %, and at
  1 ke- with 3 nA and 1 nA of leakage it is 4.3 % long. The model's parameters are all measured
  again on the drawn cells, and which of them moved this point was not looked into. At 10 and
  100 ke- it stays within 3.9 %.
* Ground bounce: the largest bounce without a false hit rose from 2.14 to 2.19 mV at typical
  and from 2.19 to 2.23 mV at slow_hot.
* Coupling, double pulses and the pixel pair: ToT at 1 ke- moved by up to 6 ns and the induced
  charges by up to 4 %, and every onset (chatter, double pulses, the quiet inter-pixel
  capacitance) is where it was.
* Trim search at the hot corners and with leakage: see below.
* Scans and large hits: unchanged to the digits shown.

The count rate is new. Its trains are built in the deck from the run's seed, and the hit times
are read back from the injected current, so the reference replays exactly the train that ran.

``make crossings`` runs the shortest bench of each block on the whole pixel at the crossings
that the four corners leave out: gain for the preamplifier, toa at codes 0, 8 and 15 for the
discriminator and the DAC, and function for the hysteresis and the charge sequence at the same
codes. The crossings are corners of ``signoff/studies.toml``, so the benches run through
``signoff sim`` on the configured cells, all three extracted. These are the figures of its run
on the drawn cells. Every one of the 40 runs finished (gain at 0 and 1 nA), and none missed a
row of the specification or of the project. The time of arrival reaches 23.34 ns at ss, 70 C
with VDDA at 1.08 V and VDDD at 1.32 V, against 23.07 ns at slow_hot. Before the discriminator
and the DAC were drawn the same crossing gave 22.21 ns, and the drawn cells add 0.7 to 1.1 ns at
every crossing. The trip-to-release distance on the function bench's ramp moved by less than
10 e- and the gain by less than 0.4 mV/ke-.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Gain, 0 nA (mV/ke-)
     - IN at rest (mV)
     - toa, codes 0 / 8 / 15 (ns)
     - Trip to release on the ramp, codes 0 / 8 / 15 (e-)
     - Function errors
   * - ff, 1.08 V, 70 C, passives bcs
     - 46.6
     - 233
     - 19.54 / 20.56 / 21.78
     - 194 / 177 / 192
     - 0
   * - ff, 1.32 V, 0 C, passives bcs
     - 48.6
     - 278
     - 17.35 / 18.21 / 19.48
     - 175 / 160 / 174
     - 0
   * - sf, 1.2 V, 27 C
     - 44.1
     - 332
     - 19.01 / 19.94 / 21.24
     - 219 / 200 / 218
     - 0
   * - fs, 1.2 V, 27 C
     - 44.2
     - 284
     - 18.4 / 19.22 / 20.59
     - 222 / 202 / 221
     - 0
   * - tt, 1.2 V, 27 C, passives wcs
     - 41.1
     - 308
     - 18.46 / 19.26 / 20.6
     - 238 / 216 / 236
     - 0
   * - tt, 1.2 V, 27 C, passives bcs
     - 47.7
     - 308
     - 18.9 / 19.8 / 21.19
     - 205 / 186 / 204
     - 0
   * - ss, 70 C, VDDA 1.08 V, VDDD 1.32 V, wcs
     - 39.7
     - 328
     - 20.95 / 21.85 / 23.34
     - 287 / 259 / 285
     - 0
   * - ss, 70 C, VDDA 1.32 V, VDDD 1.08 V, wcs
     - 40.0
     - 328
     - 20.33 / 21.2 / 22.59
     - 282 / 256 / 281
     - 0
   * - ff, 0 C, VDDA 1.08 V, VDDD 1.32 V, bcs
     - 48.2
     - 278
     - 17.57 / 18.45 / 19.77
     - 177 / 162 / 176
     - 0
   * - ff, 0 C, VDDA 1.32 V, VDDD 1.08 V, bcs
     - 48.6
     - 278
     - 17.25 / 18.11 / 19.36
     - 173 / 158 / 172
     - 0

``make trim-corners`` runs the 30-sample trim search (fixed seeds) at the hot corners and at
typical with 1 nA of leakage, where each sample is trimmed at its own leakage. It runs the
command bench of ``signoff/pixel.toml`` through ``signoff sim``, so on the configured cells, all
three extracted. These are the figures of its run on the drawn cells, next to the locked row's
own run at typical and 0 nA in CI.

.. list-table::
   :header-rows: 1

   * - Case
     - After trim (e- rms)
     - Before trim, code 8 (e- rms)
     - Half span of codes 0 to 15 (e-)
     - Reach over dispersion
     - Codes chosen
   * - typical, 0 nA (CI)
     - 28.5
     - 129.3
     - 719
     - 5.6
     -
   * - slow_hot, 0 nA
     - 38.9
     - 142.0
     - 912
     - 6.4
     - 5 to 9
   * - fast_hot, 0 nA
     - 34.6
     - 121.9
     - 757
     - 6.2
     - 6 to 10
   * - typical, 1 nA
     - 32.4
     - 127.6
     - 718
     - 5.6
     - 10 to 15

Every sample now finds a code with its residual within half an LSB (at most 56 e-). Before the
discriminator and the DAC were drawn the same search gave 34.9, 27.7 and 39.5 e- after trim, and
218, 187 and 196 e- before it, and one sample at typical with 1 nA needed more than code 15. The
drawn cells cut the dispersion before trim by a third at every case, as in CI (whether the split
of devices into parallel pieces explains all of it was not checked), so the sample with 1 nA now
fits. At slow_hot the figure after trim rose to 38.9 e-: its LSB is about 122 e- there (912 e- over 7.5 codes), so the
quantization alone is 35 e-, and the codes crowd from 5 to 9 (DR36). The locked trim row runs at
typical and 0 nA, so these are recorded here and not gated.

The block benches in ``benches/block`` were also run by hand at crossings, on the schematic of
the first cut, before the discriminator was changed. These are the figures of those runs.

.. list-table::
   :header-rows: 1

   * - Block
     - Condition
     - Result
   * - disc
     - ff, 70 C, VDDA 1.08 V, VDDD 1.32 V
     - hysteresis 12.9 / 10.5 / 12.5 mV at codes 0 / 8 / 15, delay 10.1 to 11.7 ns, no toggle
       under ripple
   * - disc
     - ff, 70 C, VDDA 1.32 V, VDDD 1.08 V
     - hysteresis 12.3 / 10.0 / 12.0 mV, delay 10.0 to 11.6 ns, no toggle under ripple
   * - trim_dac
     - ff, 70 C, VDDA 1.08 V, VDDD 1.32 V and the reverse
     - LSB 59.76 nA, every off switch leaks 40 pA or less, total constant to 1e-6
   * - trim_dac
     - tt and ss, VDDA and VDDD at opposite ends
     - LSB 59.53 to 59.63 nA, off leakage 0.7 to 5.8 pA
   * - trim_dac
     - typical, 30 mismatch samples
     - unit current sigma 1.6 %, worst DNL 0.09 LSB

The trim_dac rows are of the first cut's 60 nA unit, which is now 53 nA.
