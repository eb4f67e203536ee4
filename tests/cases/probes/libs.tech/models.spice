* probe table case: a stand-in for a file of the kit's device models, hand-written
* Its subcircuits carry the devices' own names, so the table must not read it.
.subckt sky130_fd_pr__nfet_01v8 d g s b
m0 d g s b nmos_model
.ends
