* Start-up from enable, bands 11 and 00

.param bit0=1 bit1=1 ts=20p pins_set=0
.param vt_end=0
.include fixture.inc

* vtune at 0.2 V for band 11 and vdd - 0.2 V for band 00
vvt vtune_src 0 dc {0.2 + vt_end*(vdd-0.4)}

.control
set num_threads=1
save v(tp) v(tn) v(outp) v(outn) v(vtune) v(vdd) v(xdiv.tail) v(xdut.xcore.tail)
+ v(xdut.xcore.xvar.gp1) v(xdut.xcore.xvar.gp2) v(xdut.xcore.xvar.gp3)
+ v(xdut.xcore.xvar.gn1) v(xdut.xcore.xvar.gn2) v(xdut.xcore.xvar.gn3)
+ v(xdut.xcore.xbank.g0) v(xdut.xcore.xbank.g1) v(xdut.xcore.xbank.xu0.a) v(xdut.xcore.xbank.xu0.b)
+ v(xdut.xcore.xbank.xu1a.a) v(xdut.xcore.xbank.xu1a.b)

foreach top 0 1
  * band 11 at the bottom of vtune, then band 00 at the top
  if $top = 1
    alterparam bit0=0
    alterparam bit1=0
    alterparam vt_end=1
    reset
  end
  tran 20p 202n 0 20p
  let vd = v(tp) - v(tn)
  let vda = abs(vd)
  let vo = v(outp) - v(outn)

  * time from the en edge to 0.8 Vppd, then swing held at 200 ns
  meas tran t_up when vda=0.4 rise=1
  meas tran swing pp vd from=192n to=202n
  meas tran out_swing pp vo from=192n to=202n
  meas tran tail_min min v(xdiv.tail) from=192n to=202n
  let startup_ns = (t_up - 1.05e-9) * 1e9

  * largest thin-oxide |Vgs|, |Vgd| or |Vds|
  let s = abs(v(tp) - v(xdut.xcore.tail))
  let d = abs(v(tn) - v(xdut.xcore.tail))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(vd)
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xvar.gp1) - v(vtune))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xvar.gp2) - v(vtune))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xvar.gp3) - v(vtune))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xvar.gn1) - v(vtune))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xvar.gn2) - v(vtune))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xvar.gn3) - v(vtune))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(tp) - v(outp))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(tn) - v(outn))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(vdd))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(tp) - v(vdd))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(tn) - v(vdd))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xbank.g0) - v(xdut.xcore.xbank.xu0.a))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xbank.g0) - v(xdut.xcore.xbank.xu0.b))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xbank.xu0.a) - v(xdut.xcore.xbank.xu0.b))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xbank.g1) - v(xdut.xcore.xbank.xu1a.a))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xbank.g1) - v(xdut.xcore.xbank.xu1a.b))
  let s = (s + d + abs(s - d)) / 2
  let d = abs(v(xdut.xcore.xbank.xu1a.a) - v(xdut.xcore.xbank.xu1a.b))
  let s = (s + d + abs(s - d)) / 2
  meas tran stress max s

  echo "startup_ns = $&startup_ns"
  echo "swing_vppd = $&swing"
  echo "out_vppd = $&out_swing"
  echo "stress_v = $&stress"
  echo "div_tail_vds_v = $&tail_min"
end
.endc
.end
