* coil: lumped inductor with series loss
.subckt coil A B params: l=1n q=8 f0=2.44e9
L1 A series {l} $ inductance given by the instance
R1 series B {6.283185307*f0*l/q} $ series loss for quality factor q at f0
.ends coil
