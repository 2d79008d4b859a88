* common-mode preset of the slice benches (ramp, fpn)
* The switched-capacitor common-mode loops refresh only in P2 and leave about two thirds of their
* error each period, so from the power-up they would need many more periods than a bench's first
* line gives. From 2 us, after the supply ramp, the bench holds each stage's sense node where the
* refresh leaves it (CMREF plus the stage's output common mode less VCM) and lets go over 20 ns
* from cm_release to cm_released, five ticks before the end of the first line's dump; the bench's
* generator writes both. Held from t = 0 it stopped the ramp at tt in the supply ramp. The loops
* then run on their own from the first P2.
vinit init 0 pwl(0 0 2u 0 2.02u 1 {cm_release} 1 {cm_released} 0)
bpinit 0 xslice.xpga.cmc i = v(init)*(v(xslice.xpga.cmref) + (v(xslice.pgap) + v(xslice.pgan))/2 - v(xslice.vcm) - v(xslice.xpga.cmc))/100k
bsinit 0 xslice.xsha.cmc i = v(init)*(v(xslice.xsha.cmref) + (v(outp) + v(outn))/2 - v(xslice.vcm) - v(xslice.xsha.cmc))/100k
