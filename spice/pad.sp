* Input pad
.subckt pad pad vss
* bond pad, ESD clamps and their routing, as one capacitance
Cpad pad vss {150f*cscale}
.ends pad
