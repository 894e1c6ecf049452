Switch terminal order in the network
===================================

The first network netlist listed each switch as its two signal terminals
followed by its gate, while the kit's MOS takes drain, gate, source and
bulk. The phase nets were wired as sources, so P1D sat at 1.17 V and P2 at
46 mV in the operating point and the first transient stopped at the first
clock edge. Every switch line now reads drain, gate, source, bulk; the
CMFB and the fixture were already in that order.
