* bias, tail and bleed currents and both output common modes, printed after the deck's analysis
* A transient gives its last value.

.control
let probe = @n.xmirror_out.nsg13_lv_pmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_ibias = probe
let probe = @n.xdut.xch.xbias.xmref.nsg13_lv_nmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_vbn_ref = probe
let probe = @n.xdut.xch.xs1.xmt1.nsg13_lv_nmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_tail1p = probe
let probe = @n.xdut.xch.xs1.xmt2.nsg13_lv_nmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_tail1n = probe
let probe = @n.xdut.xch.xs2.xmtp.nsg13_lv_nmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_tail2p = probe
let probe = @n.xdut.xch.xs2.xmtn.nsg13_lv_nmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_tail2n = probe
let probe = @n.xdut.xch.xs1.xmb1.nsg13_lv_pmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_bleed1p = probe
let probe = @n.xdut.xch.xs1.xmb2.nsg13_lv_pmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_bleed1n = probe
let probe = @n.xdut.xch.xs2.xmbp.nsg13_lv_pmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_bleed2p = probe
let probe = @n.xdut.xch.xs2.xmbn.nsg13_lv_pmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_bleed2n = probe
let probe = (v(xdut.xch.o1p) + v(xdut.xch.o1n)) / 2
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let v_o1_cm = probe
let probe = (v(outp) + v(outn)) / 2
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let v_out_cm = probe
print i_ibias i_vbn_ref i_tail1p i_tail1n i_tail2p i_tail2n
print i_bleed1p i_bleed1n i_bleed2p i_bleed2n v_o1_cm v_out_cm
.endc
