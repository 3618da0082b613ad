emitter current of the sensing pnp against its emitter voltage
* Wired as in a decaying core: collector (the substrate) and base at vss, emitter swept.
vemitter emitter 0 0.5
xq 0 0 emitter sky130_fd_pr__pnp_05v5_W3p40L3p40
.end
