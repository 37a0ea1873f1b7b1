# Newton from the narrow range's shared point

With nodesets on every net of matkap_core (the extracted multipliers' nets taken from the layout extraction), the ac bench's sweep and drift check started Newton from the operating point of the pseudo-transient. In the wide range both converged at typical, with the cutoff and Q equal to those of the pseudo-transient to the five digits printed. In the narrow range Newton stopped with "singular matrix: check node xdut.xbq.xi2.xmn.net_53_5_121_35", and the pseudo-transient behind it then took more than 2 minutes for the sweep alone, where a pseudo-transient from zero takes 26 s.

Lowering pivtol from 1e-13 to 1e-30 moved the singular node to xdut.xbq.xi1.xmp.net_49_5_143_98. A gshunt of 1e-15 S together with a pivtol of 1e-20 still failed at that node. Neither was kept, because both change the circuit or the solver for every analysis that follows.

Cause: in the narrow range the switch that feeds the wide copy's degeneration string (wps to w4s, cut into three rhigh segments by the extraction) is off. At the end of the 40 us pseudo-transient at typical the whole branch of xdut.xbq.xi2.xmn sits at vdd (wps 3.3000010 V, net_53_5_121_35 3.3000001 V, net_55_5_143_98 3.2999999 V, w4s 3.3000010 V, yw 3.2999999 V) with no current in it, so its nets reach the rest of the circuit only through junctions at zero bias and off channels. The DC matrix has no usable pivot for them, while the pseudo-transient and the sweep see their capacitances. The stability bench, which runs the multiplier's schematic with one rhigh between wps and w4s, converged by Newton in the narrow range.

Trying the sweep by Newton alone (`optran 1 0 0 0 40u 0`) and falling back to pseudo-transients from zero when it failed was tried next. It recovered in the planted range-swap fault, in which the first pass runs the narrow range, but the sign-off read the failed sweep's "The operating point could not be simulated successfully" as a failed run and measured no row. A bench that shares a point must therefore choose by the range that the biquad runs (xdut.rng3 against xdut.rngb3 at the point), not by the range pin.

Fix: none needed, because sharing the wide range's point did not save time either (see the failure note on the faster operating point of the ac bench). The narrow range keeps its two pseudo-transients.
