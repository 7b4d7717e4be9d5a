* Pixel front end: preamp, discriminator and trim DAC

* AMP and OUT stay apart here so that a bench can open the CSA loop
.subckt pixel_open IN AMP OUT HIT TRIM0 TRIM1 TRIM2 TRIM3 VFBK VTHR VBKRUM VBPRE VCASP VCASN
+ VBOTA VBGAIN VBINV VBDAC VCASDAC VDDA VDDD VSS chit_in=5a
xpreamp IN AMP OUT VFBK VBKRUM VBPRE VCASP VCASN VDDA VSS preamp
xdisc OUT VTHR DACP DACN HIT VBOTA VBGAIN VBINV VDDA VDDD VSS disc
xdac TRIM0 TRIM1 TRIM2 TRIM3 DACP DACN VBDAC VCASDAC VDDA VDDD VSS trim_dac

* bump pad and its via stack
xpad IN VSS cparasitic c=8f

* DAC to OTA wiring
xwire_dacp DACP VSS cparasitic c=1f
xwire_dacn DACN VSS cparasitic c=1f

* HIT to IN, the routing budget above the cells. About 23 aF would undo the
* smallest hysteresis at every release, so HIT stays away from IN and the pad.
xhit_in HIT IN cparasitic c={chit_in}
.ends pixel_open

.subckt pixel IN HIT TRIM0 TRIM1 TRIM2 TRIM3 VFBK VTHR VBKRUM VBPRE VCASP VCASN
+ VBOTA VBGAIN VBINV VBDAC VCASDAC VDDA VDDD VSS chit_in=5a
xcore IN OUT OUT HIT TRIM0 TRIM1 TRIM2 TRIM3 VFBK VTHR VBKRUM VBPRE VCASP VCASN
+ VBOTA VBGAIN VBINV VBDAC VCASDAC VDDA VDDD VSS pixel_open chit_in={chit_in}
.ends pixel
