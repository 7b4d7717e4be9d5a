* Pixel front end: preamp, discriminator and trim DAC

* AMP and OUT stay apart here so that a bench can open the CSA loop
.subckt pixel_open IN AMP OUT HIT TRIM0 TRIM1 TRIM2 TRIM3 VFBK VTHR VBKRUM VBPRE VCASP VCASN
+ VBOTA VBGAIN VBINV VBDAC VCASDAC VDDA VDDD VSSA VSSD chit_in=5a
xpreamp IN AMP OUT VFBK VBKRUM VBPRE VCASP VCASN VDDA VSSA preamp
xdisc OUT VTHR DACP DACN HIT VBOTA VBGAIN VBINV VDDA VDDD VSSA VSSD disc
xdac TRIM0 TRIM1 TRIM2 TRIM3 DACP DACN VBDAC VCASDAC VDDA VDDD VSSA VSSD trim_dac

* bump pad and its via stack, over a VSSA shield
xpad IN VSSA cparasitic c=8f

* DAC to OTA wiring
xwire_dacp DACP VSSA cparasitic c=1f
xwire_dacn DACN VSSA cparasitic c=1f

* HIT to IN, the routing budget above the cells. About 23 aF would undo the
* smallest hysteresis at every release, so HIT stays away from IN and the pad.
xhit_in HIT IN cparasitic c={chit_in}
.ends pixel_open

.subckt pixel IN HIT TRIM0 TRIM1 TRIM2 TRIM3 VFBK VTHR VBKRUM VBPRE VCASP VCASN
+ VBOTA VBGAIN VBINV VBDAC VCASDAC VDDA VDDD VSSA VSSD chit_in=5a
xcore IN OUT OUT HIT TRIM0 TRIM1 TRIM2 TRIM3 VFBK VTHR VBKRUM VBPRE VCASP VCASN
+ VBOTA VBGAIN VBINV VBDAC VCASDAC VDDA VDDD VSSA VSSD pixel_open chit_in={chit_in}
.ends pixel
