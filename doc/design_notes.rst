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

Trim DAC
--------

Unit source at the edge of saturation
   With the cascode master at 0.5u/20u and 60 nA the unit source kept only 0.18 V of Vsd,
   close to its Vdsat. The cascode master now carries 120 nA, the source keeps 0.26 to
   0.29 V, and the cascode still has 0.215 V at slow_cold with DACP at 0.6 V.

Short cascode master
   A 0.5u/4u cascode master at 60 nA left the unit source about 0.08 V, and the unit current
   fell from 60 nA to 46 nA. The fixture's master is 0.5u/20u at 120 nA.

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
   variables.
