* Pixel front end: preamp, discriminator and trim DAC

* AMP and OUT stay apart here so that a bench can open the CSA loop
.subckt pixel_open IN AMP OUT HIT TRIM0 TRIM1 TRIM2 TRIM3 VFBK VTHR VBKRUM VBPRE VCASP VCASN
+ VBOTA VBGAIN VBINV VBDAC VCASDAC VDDA VDDD VSS
xpreamp IN AMP OUT VFBK VBKRUM VBPRE VCASP VCASN VDDA VSS preamp
xdisc OUT VTHR DACP DACN HIT VBOTA VBGAIN VBINV VDDA VDDD VSS disc
xdac TRIM0 TRIM1 TRIM2 TRIM3 DACP DACN VBDAC VCASDAC VDDA VDDD VSS trim_dac

* bump pad and its via stack
xpad IN VSS cparasitic c=8f

* DAC to OTA wiring
xwire_dacp DACP VSS cparasitic c=1f
xwire_dacn DACN VSS cparasitic c=1f
.ends pixel_open

.subckt pixel IN HIT TRIM0 TRIM1 TRIM2 TRIM3 VFBK VTHR VBKRUM VBPRE VCASP VCASN
+ VBOTA VBGAIN VBINV VBDAC VCASDAC VDDA VDDD VSS
xcore IN OUT OUT HIT TRIM0 TRIM1 TRIM2 TRIM3 VFBK VTHR VBKRUM VBPRE VCASP VCASN
+ VBOTA VBGAIN VBINV VBDAC VCASDAC VDDA VDDD VSS pixel_open
.ends pixel
