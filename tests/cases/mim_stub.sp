* mim_stub.sp : stand-ins for the MiM capacitors
*-----------------------------------------------------------------------------
* Ideal capacitors from TOP to BOT, from BOT to ground and from TOP to
* ground.  The second stand-in has its own values, so that each slot of the
* bench can be told apart.
*-----------------------------------------------------------------------------

.subckt stub_mim TOP BOT
cplate TOP BOT {cplate}
cbot   BOT 0   {cbot}
ctop   TOP 0   {ctop}
.ends

.subckt stub_mim_other TOP BOT
cplate TOP BOT {cplate_other}
cbot   BOT 0   {cbot_other}
ctop   TOP 0   {ctop}
.ends

* the kit's capacitor, for the hand comparison
.subckt stub_kit TOP BOT
xc TOP BOT sky130_fd_pr__cap_mim_m3_1 w={wkit} l={lkit}
.ends
