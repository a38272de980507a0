* mim.sp : plate and bottom-plate capacitance of the MiM capacitors
*-----------------------------------------------------------------------------
* Each size is placed twice.  In xp_TAG the top plate is driven and the bottom
* plate held, so the current into vb_TAG is that of the plate capacitance
* alone.  In xs_TAG both plates are driven by one AC level, so the plate
* capacitance carries no current and vs_TAG delivers only the current from
* the bottom plate to the substrate.
*-----------------------------------------------------------------------------

* plate: TOP BOT
xp_w10l10 pt_w10l10 pb_w10l10 mim_w10l10
xp_w16l16 pt_w16l16 pb_w16l16 mim_w16l16

vt_w10l10 pt_w10l10 0 dc 0 ac 1
vt_w16l16 pt_w16l16 0 dc 0 ac 1
vb_w10l10 pb_w10l10 0 dc 0
vb_w16l16 pb_w16l16 0 dc 0

* bottom plate to the substrate: TOP BOT
xs_w10l10 st_w10l10 sb_w10l10 mim_w10l10
xs_w16l16 st_w16l16 sb_w16l16 mim_w16l16

vst_w10l10 st_w10l10 0 dc 0 ac 1
vst_w16l16 st_w16l16 0 dc 0 ac 1
vs_w10l10  sb_w10l10 0 dc 0 ac 1
vs_w16l16  sb_w16l16 0 dc 0 ac 1

.control
* At 1 MHz the plates' wiring resistance, below 1 ohm, shifts the imaginary
* part of the current by far less than a part in a million.
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
foreach tag w10l10 w16l16
  let c = 1e15 * imag(i(vb_{$tag})) / omega
  echo "c_{$tag}_ff = $&c"
  let cbot = -1e15 * imag(i(vs_{$tag})) / omega
  echo "cbot_{$tag}_ff = $&cbot"
end
.endc
.end
