tia_op: operating point and transimpedance of the signal TIA in the front end, for doc/design_note.rst
* Run with --schematic only: the @m, @r and @c names below are the
* schematic's, and signoff renumbers the devices of an extracted core.
* scripts/note.tcl runs it at each corner and over CF (make note).
.include cells/vantia.spice
.include benches/frontend.spice

* code 16, as in the ac bench
.param b0=0 b1=0 b2=0 b3=0 b4=1

* supply and bias
Vdd vdd 0 {vdd}
Ibias vdd ibias dc 10u
Rbias vdd ibias 10Meg

* photodiode source
Iph 0 in dc 0 ac 1

.control
save in x1.sig_out x1.ref_out outp x1.tailn x1.pbias ibias
op

* Signal inverter, summed over its fingers: eight NMOS (gate in, drain
* sig_out) and four PMOS (gate gp_sig, drain sig_out). gm and gds in S, id
* in A, capacitances in F as the model reports them: cgg, cgd and cdd are
* intrinsic derivatives (cgd = dQg/dVd), cgdo, cgso and cgbo the overlaps,
* capbd the drain junction.
foreach p gm gds id cgg cgd cgdo cgso cgbo cdd capbd
  let sum = 0
  foreach k 1 2 3 4 5 6 7 8
    let sum = sum + @m.x1.xcore.xmn{$k}_sig.msky130_fd_pr__nfet_01v8[{$p}]
  end
  echo "mn_{$p} = $&sum"
  let sum = 0
  foreach k 1 2 3 4
    let sum = sum + @m.x1.xcore.xmp{$k}_sig.msky130_fd_pr__pfet_01v8[{$p}]
  end
  echo "mp_{$p} = $&sum"
end

* Pedestal sinks on the signal input, 16 units (drain in, gate nbias)
foreach p gds cdd capbd cgdo
  let sum = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let sum = sum + @m.x1.xbias.xped{$k}.msky130_fd_pr__nfet_01v8[{$p}]
  end
  echo "ped_{$p} = $&sum"
end

* Post-amplifier device whose gate is sig_out (drain outp, source tailn)
foreach p cgg cgd cgs cgdo cgso cgbo
  let value = @m.x1.xpost.xminn.msky130_fd_pr__nfet_01v8[{$p}]
  echo "post_{$p} = $&value"
end

* RF and RS as they stand in the circuit, from their DC current (the
* body's temperature coefficient included). RB carries no DC current, so
* its segments' head and body are read as the kit sets them at 27 C, and
* the body is scaled by RS's measured temperature factor (the same 0.35 um
* res_high_po, whose head has no temperature coefficient).
let rf = (v(x1.sig_out)-v(in))/@r.x1.xcore.xrf1_sig.rbody[i]
let rs = v(in)/@r.x1.xcore.xrs1_sig.rbody[i]
echo "rf = $&rf"
echo "rs = $&rs"
let rs_head = 0
let rs_body = 0
foreach k 1 2 3 4 5 6 7 8
  let rs_head = rs_head + @r.x1.xcore.xrs{$k}_sig.rhead[resistance]
  let rs_body = rs_body + @r.x1.xcore.xrs{$k}_sig.rbody[resistance]
end
let rb_head = 0
let rb_body = 0
foreach k 1 2 3 4
  let rb_head = rb_head + @r.x1.xcore.xrb{$k}_sig.rhead[resistance]
  let rb_body = rb_body + @r.x1.xcore.xrb{$k}_sig.rbody[resistance]
end
let body_factor = (rs-rs_head)/rs_body
let rb = rb_head + rb_body*body_factor
echo "body_factor = $&body_factor"
echo "rb = $&rb"

* The kit's capacitors: CF and CC (MIM), and the substrate capacitance of
* the res_high_po segments, half of each segment at each of its ends
let cf = @c.x1.xcore.xcf1_sig.c1[capacitance] + @c.x1.xcore.xcf2_sig.c1[capacitance]
let cc = @c.x1.xcore.xcc_sig.c1[capacitance]
echo "cf = $&cf"
echo "cc = $&cc"
let c_rf = 0
foreach k 1 2 3 4
  let c_rf = c_rf + @c.x1.xcore.xrf{$k}_sig.xc0.c0[capacitance] + @c.x1.xcore.xrf{$k}_sig.xc1.c0[capacitance]
end
let c_rs = 0
foreach k 1 2 3 4 5 6 7 8
  let c_rs = c_rs + @c.x1.xcore.xrs{$k}_sig.xc0.c0[capacitance] + @c.x1.xcore.xrs{$k}_sig.xc1.c0[capacitance]
end
let c_rb = 0
foreach k 1 2 3 4
  let c_rb = c_rb + @c.x1.xcore.xrb{$k}_sig.xc0.c0[capacitance] + @c.x1.xcore.xrb{$k}_sig.xc1.c0[capacitance]
end
echo "c_rf = $&c_rf"
echo "c_rs = $&c_rs"
echo "c_rb = $&c_rb"

* photodiode capacitance of the bench (benches/frontend.spice)
let cpd = @cpd[capacitance]
echo "cpd = $&cpd"

* DC levels
let v_in = v(in)
let v_out = v(x1.sig_out)
echo "v_in = $&v_in"
echo "v_out = $&v_out"

* Transimpedance of the signal TIA, v(sig_out) for 1 A from the photodiode
* source. zt_diff is the ac bench's figure, sig_out less ref_out.
ac dec 100 1k 1g
let zs = v(x1.sig_out)
let zd = v(x1.sig_out)-v(x1.ref_out)
meas ac zt_10k find vm(zs) at=10k
meas ac zt_diff_10k find vm(zd) at=10k
meas ac zt_2m find vm(zs) at=2meg
meas ac zt_max max vm(zs) from=1k to=1g
meas ac f3db_10k when vm(zs)=zt_10k/1.4125375 fall=1
meas ac f3db_2m when vm(zs)=zt_2m/1.4125375 fall=1
let zt_10k_kohm = zt_10k/1000
let zt_diff_10k_kohm = zt_diff_10k/1000
let zt_2m_kohm = zt_2m/1000
let bandwidth_mhz = f3db_10k/1e6
let bandwidth_2m_mhz = f3db_2m/1e6
let peaking_db = 20*log10(zt_max/zt_10k)
let peaking_2m_db = 20*log10(zt_max/zt_2m)
echo "zt_10k_kohm = $&zt_10k_kohm"
echo "zt_diff_10k_kohm = $&zt_diff_10k_kohm"
echo "zt_2m_kohm = $&zt_2m_kohm"
echo "bandwidth_mhz = $&bandwidth_mhz"
echo "bandwidth_2m_mhz = $&bandwidth_2m_mhz"
echo "peaking_db = $&peaking_db"
echo "peaking_2m_db = $&peaking_2m_db"

* pbias and ibias, which carry the post-amplifier's tail swing into the
* PMOS gates, in V for 1 A from the photodiode source
meas ac pbias_2m_v find vm(x1.pbias) at=2meg
meas ac pbias_10m_v find vm(x1.pbias) at=10meg
meas ac ibias_2m_v find vm(ibias) at=2meg
echo "pbias_2m = $&pbias_2m_v"
echo "pbias_10m = $&pbias_10m_v"
echo "ibias_2m = $&ibias_2m_v"

* Post-amplifier drain and source against its gate at 30 MHz, near the
* loop's natural frequency, for the Miller share of its input admittance
let gain_d = v(outp)/v(x1.sig_out)
let gain_s = v(x1.tailn)/v(x1.sig_out)
let gain_d_re = real(gain_d)
let gain_d_im = imag(gain_d)
let gain_s_re = real(gain_s)
let gain_s_im = imag(gain_s)
meas ac post_gain_d_re find gain_d_re at=30meg
meas ac post_gain_d_im find gain_d_im at=30meg
meas ac post_gain_s_re find gain_s_re at=30meg
meas ac post_gain_s_im find gain_s_im at=30meg
echo "post_gain_d_re = $&post_gain_d_re"
echo "post_gain_d_im = $&post_gain_d_im"
echo "post_gain_s_re = $&post_gain_s_re"
echo "post_gain_s_im = $&post_gain_s_im"
.endc
.end
