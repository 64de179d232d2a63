* bias, tail and bleed currents and both output common modes, printed after the deck's analysis
* A transient gives its last value.

* The drawn stage 1 is simulated from its extracted netlist, whose devices are renumbered, so its
* tail current comes from the supply balance instead: every other block's current from VDD is
* read from its own devices, and stage 1 draws exactly its two tail currents from VDD.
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

* supply balance
let probe = @n.xdut.xch.xbias.xmp1.nsg13_lv_pmos[ids] + @n.xdut.xch.xbias.xmp2.nsg13_lv_pmos[ids]
let probe = probe + @n.xdut.xch.xbias.xmp3.nsg13_lv_pmos[ids] + @n.xdut.xch.xbias.xmp4.nsg13_lv_pmos[ids]
let probe = probe + @n.xdut.xch.xcm1.xmt.nsg13_lv_nmos[ids] + @n.xdut.xch.xcm2.xmt.nsg13_lv_nmos[ids]
let probe = probe + @n.xdut.xch.xcm1.xmf.nsg13_lv_nmos[ids] + @n.xdut.xch.xcm2.xmf.nsg13_lv_nmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_bias_cmfb = probe
let probe = -i(vdd)
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_supply = probe
* the offset loop's draw from VDD: its bias, integrator and follower, and the returns, whose
* current leaves through the injector rather than stage 1's tails
let probe = @n.xdut.xch.xdcoc.xmbd.nsg13_lv_pmos[ids] + @n.xdut.xch.xdcoc.xmbm.nsg13_lv_pmos[ids]
let probe = probe + @n.xdut.xch.xdcoc.xmld.nsg13_lv_pmos[ids] + @n.xdut.xch.xdcoc.xmlo.nsg13_lv_pmos[ids]
let probe = probe + @n.xdut.xch.xdcoc.xmrd.nsg13_lv_pmos[ids] + @n.xdut.xch.xdcoc.xmrp.nsg13_lv_pmos[ids]
let probe = probe + @n.xdut.xch.xdcoc.xmrn.nsg13_lv_pmos[ids] + @n.xdut.xch.xdcoc.xmf.nsg13_lv_nmos[ids]
if length(probe) > 1
  let probe = probe[length(probe) - 1]
end
let i_dcoc = probe
let i_tail1 = (i_supply - i_ibias - i_bias_cmfb - i_tail2p - i_tail2n - i_dcoc) / 2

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
print i_ibias i_vbn_ref i_bias_cmfb i_tail1 i_tail2p i_tail2n
print i_bleed2p i_bleed2n i_dcoc v_o1_cm v_out_cm
.endc
