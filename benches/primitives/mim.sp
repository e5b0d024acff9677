* mim.sp : mim_tile bottom-plate share and tile capacitance
* ==============================================================================
* BOT is driven and TOP and VSS are held at AC ground through their own
* sources, so each source's current is the capacitance from BOT to that pin.
* BOT sits at {vdd} in DC, although neither capacitance depends on bias.

XDUT top bot vss mim_tile

VBOT bot 0 dc {vdd} ac 1
VTOP top 0 0
VVSS vss 0 0

.control
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let ctop_ff = abs(imag(i(VTOP))) / omega * 1e15
let cbottom_ff = abs(imag(i(VVSS))) / omega * 1e15
let cbottom_pct = 100 * cbottom_ff / ctop_ff
print ctop_ff cbottom_ff cbottom_pct
.endc

.end
