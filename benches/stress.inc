.control
* the extracted core names a slice's nets xsN_sa; an underscore would join the variable name,
* so the node suffixes are variables too
set node_sa = _sa
set node_sb = _sb
set node_sw = _sw
save v(xdut.g0) v(xdut.g1) v(xdut.g2) v(xdut.g3) v(xdut.g4) v(xdut.g5)
save v(xdut.l0) v(xdut.l1) v(xdut.l2) v(xdut.l3) v(xdut.l4) v(xdut.l5)
foreach slice 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  save v(xdut.xcore.xs$slice$node_sa) v(xdut.xcore.xs$slice$node_sb) v(xdut.xcore.xs$slice$node_sw)
end
.endc

.include benches/spectrum.inc
.include benches/dut_held.inc

.control
* back to the transient: the spectrum body leaves its linearized record current
setplot tran1

* SLICE s: GA = G(s mod 6), GB = G(s+3 mod 6), LO input L(s mod 6)
set gate_b = ( 3 4 5 0 1 2 )
set names = ( ma_vds_v ma_vgs_v ma_vgd_v mb_vds_v mb_vgs_v mb_vgd_v sa_vds_v sa_vgs_v sa_vgd_v sb_vds_v sb_vgs_v sb_vgd_v mp_vds_v mp_vgs_v mp_vgd_v mn_vds_v mn_vgs_v mn_vgd_v )
let worst = vector(18)*0
let failed = 0

foreach slice 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
  let phase = $slice % 6
  let phase_b = phase + 1
  let ga = v(xdut.g$&phase)
  let gb = v(xdut.g$gate_b[$&phase_b])
  let lo = v(xdut.l$&phase)
  let sa = v(xdut.xcore.xs$slice$node_sa)
  let sb = v(xdut.xcore.xs$slice$node_sb)
  let sw = v(xdut.xcore.xs$slice$node_sw)

* TRANSCONDUCTORS
  let q0 = abs(v(outp) - sa)
  let q1 = abs(ga - sa)
  let q2 = abs(ga - v(outp))
  let q3 = abs(v(outn) - sb)
  let q4 = abs(gb - sb)
  let q5 = abs(gb - v(outn))

* SWITCHES
  let q6 = abs(sa)
  let q7 = abs(sw)
  let q8 = abs(sw - sa)
  let q9 = abs(sb)
  let q10 = abs(sw)
  let q11 = abs(sw - sb)

* FINAL INVERTER, PMOS THEN NMOS
  let q12 = abs(v(vdd) - sw)
  let q13 = abs(v(vdd) - lo)
  let q14 = abs(lo - sw)
  let q15 = abs(sw)
  let q16 = abs(lo)
  let q17 = abs(lo - sw)

  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let one = -1
    meas tran one max q$k from=$&tset to=$&tstop
    if one lt 0
      let failed = 1
    end
    if one gt worst[$k]
      let worst[$k] = one
    end
  end
end

if failed eq 0
  let k = 0
  foreach name $names
    let value = worst[k]
    echo "$name = $&value"
    let k = k + 1
  end
else
  echo "stress bench: a measurement failed, no figures printed"
end
.endc
