* whole-modulator start state for the decks that include benches/modulator.inc, but for
* the start-up deck: integrators at zero differential, the first OTA's inputs at VCM and
* the second's at its working point; revsd sets the cmfb nodes
.ic v(xdut.x1p)={vdd/2} v(xdut.x1n)={vdd/2} v(xdut.x2p)={vdd/2} v(xdut.x2n)={vdd/2}
.ic v(xdut.xint1.vgp)={vcm} v(xdut.xint1.vgn)={vcm}
.ic v(xdut.xint2.vgp)={1.8 - vdd/2} v(xdut.xint2.vgn)={1.8 - vdd/2}
