* Start-up, mode changes and oxide stress

* The seed steps every 50 ps rather than 20 ps, which halves the run's CPU time.
* Variable time steps then jitter single periods by up to 0.08%, so frequency is read
* over 10-period windows.
.param bit0=1 bit1=1 ts=50p pins_set=0
.param vt_end=0
.include fixture.inc

* vtune at 0.2 V or at vdd - 0.2 V
vvt vtune_src 0 dc {0.2 + vt_end*(vdd-0.4)}

* logic level for the pin sequences
vlevel level 0 {vlogic}
rlevel level 0 1g

.control
set num_threads=1

* prefixes of the core's and the buffer's inner nets
* A configuration that extracts the macro flat sets core and buf in its .spiceinit,
* since the leaves' nets are then named xcore_n and xbuf_n.
if $?core = 0
  set core = xdut.xmacro.xcore.
end
if $?buf = 0
  set buf = xdut.xmacro.xbuf.
end
echo "inner nets under $core and $buf"

* results over all runs
let level = @vlevel[dc]
set vl = $&level
set startup_worst = 0
set swing_least = 100
set out_least = 100
set tail_least = 100
set freq_settle_worst = 0
set band_settle_worst = 0
set band_swing_least = 100
set pair_steady = 0
set var_steady = 0
set switch_steady = 0
set logic_steady = 0
set buffer_steady = 0
set start_worst = 0
set excess_worst = -100
set tail_most = 0
set tail_rms_most = 0

* three runs
* Run 1 is band 11 at the bottom of vtune with en low for 50 ns and high again, run 2
* band 00 at the top with a change to band 11 and back, run 3 band 00 at the bottom.
foreach run 1 2 3
  if $run = 1
    alterparam bit0=1
    alterparam bit1=1
    alterparam vt_end=0
    reset
    set stop = 452n
    alter @ven[pwl] = [ 0 0 1n 0 1.1n $vl 202n $vl 202.1n 0 252n 0 252.1n $vl ]
  end
  if $run = 2
    alterparam bit0=0
    alterparam bit1=0
    alterparam vt_end=1
    reset
    set stop = 402n
    alter @vband0[pwl] = [ 0 0 202n 0 202.1n $vl 302n $vl 302.1n 0 ]
    alter @vband1[pwl] = [ 0 0 202n 0 202.1n $vl 302n $vl 302.1n 0 ]
  end
  if $run = 3
    alterparam bit0=0
    alterparam bit1=0
    alterparam vt_end=0
    reset
    set stop = 202n
  end
  * save the probed nodes after each reset, which clears the list
  * Inner nodes carry the extracted core's flat names, so the net n of block x is x_n.
  save v(tp) v(tn) v(outp) v(outn) v(vtune) v(vdd) v(en) v(xdiv.tail)
+ v({$core}tail) v({$core}xtail_sw) v({$core}xtail_en_buf)
+ v({$core}xvar_gp1) v({$core}xvar_gp2) v({$core}xvar_gp3)
+ v({$core}xvar_gn1) v({$core}xvar_gn2) v({$core}xvar_gn3)
+ v({$core}vboff) v({$core}xbank_bias0) v({$core}xbank_bias1)
+ v({$core}xbank_g0) v({$core}xbank_g1)
+ v({$core}xbank_xu0_a) v({$core}xbank_xu0_b)
+ v({$buf}bias) v({$buf}sinkp) v({$buf}sinkn)
+ @r.xdut.xsupply.rvss[i] @r.xdut.xsupply.rvdd[i]
  tran 20p $stop 0 20p

  * list the run's en edges and band changes with each phase's end
  if $run = 1
    compose rises values 1n 252n
    compose rise_ends values 202n 452n
    compose falls values 202n 0
    compose fall_ends values 252n 0
    compose changes values 0 0
    compose change_ends values 0 0
  end
  if $run = 2
    compose rises values 1n 0
    compose rise_ends values 202n 0
    compose falls values 0 0
    compose fall_ends values 0 0
    compose changes values 202n 302n
    compose change_ends values 302n 402n
  end
  if $run = 3
    compose rises values 1n 0
    compose rise_ends values 202n 0
    compose falls values 0 0
    compose fall_ends values 0 0
    compose changes values 0 0
    compose change_ends values 0 0
  end

  let vd = v(tp) - v(tn)
  let vda = abs(vd)
  let vo = v(outp) - v(outn)
  let half = v(vdd) / 2

  * tail current: all that leaves the macro's vss less what enters its vdd
  * The buffer's own current enters and leaves through both, so it cancels.
  let ivdd = @r.xdut.xsupply.rvdd[i] * 1e3
  let itail = @r.xdut.xsupply.rvss[i] * 1e3 - ivdd

  * pair: drain, gate and source are tp, tn and tail
  let a = abs(v(tp) - v({$core}tail))
  let b = abs(v(tn) - v({$core}tail))
  let pair = (a + b + abs(a - b)) / 2
  let a = abs(vd)
  let pair = (pair + a + abs(pair - a)) / 2

  * varactors: gate against the channel on vtune
  let var = abs(v({$core}xvar_gp1) - v(vtune))
  let a = abs(v({$core}xvar_gp2) - v(vtune))
  let var = (var + a + abs(var - a)) / 2
  let a = abs(v({$core}xvar_gp3) - v(vtune))
  let var = (var + a + abs(var - a)) / 2
  let a = abs(v({$core}xvar_gn1) - v(vtune))
  let var = (var + a + abs(var - a)) / 2
  let a = abs(v({$core}xvar_gn2) - v(vtune))
  let var = (var + a + abs(var - a)) / 2
  let a = abs(v({$core}xvar_gn3) - v(vtune))
  let var = (var + a + abs(var - a)) / 2

  * band switches
  * The gate of an on switch is vdd itself, so its gate terms count only while it is off,
  * and their excess over vdd while on is kept apart.
  let off0 = v({$core}xbank_g0) lt half
  let off1 = v({$core}xbank_g1) lt half
  let g0 = v({$core}xbank_g0)
  let g1 = v({$core}xbank_g1)
  let a = abs(g0 - v({$core}xbank_xu0_a))
  let b = abs(g0 - v({$core}xbank_xu0_b))
  let gate0 = (a + b + abs(a - b)) / 2
  * The two bit-1 units are in parallel, so the extraction cannot name their nodes
  * apart. Both bits always switch together here, so bit 0's nodes stand for them.
  let a = abs(g1 - v({$core}xbank_xu0_a))
  let b = abs(g1 - v({$core}xbank_xu0_b))
  let gate1 = (a + b + abs(a - b)) / 2
  let switch = off0 * gate0
  let a = off1 * gate1
  let switch = (switch + a + abs(switch - a)) / 2
  let a = abs(v({$core}xbank_xu0_a) - v({$core}xbank_xu0_b))
  let switch = (switch + a + abs(switch - a)) / 2
  let excess = (1 - off0) * gate0 - (1 - off0) * v(vdd) - off0 * 100
  let a = (1 - off1) * gate1 - (1 - off1) * v(vdd) - off1 * 100
  let excess = (excess + a + abs(excess - a)) / 2

  * logic: bias drivers on vboff and the tail switch, terms without a vdd terminal
  let bias0 = v({$core}xbank_bias0)
  let bias1 = v({$core}xbank_bias1)
  let boff = v({$core}vboff)
  let logic = abs(bias0)
  let a = abs(bias1)
  let logic = (logic + a + abs(logic - a)) / 2
  let a = abs(boff - bias0)
  let logic = (logic + a + abs(logic - a)) / 2
  let a = abs(boff - bias1)
  let logic = (logic + a + abs(logic - a)) / 2
  let a = off0 * abs(boff - g0)
  let logic = (logic + a + abs(logic - a)) / 2
  let a = off1 * abs(boff - g1)
  let logic = (logic + a + abs(logic - a)) / 2
  let a = off0 * abs(bias0 - g0)
  let logic = (logic + a + abs(logic - a)) / 2
  let a = off1 * abs(bias1 - g1)
  let logic = (logic + a + abs(logic - a)) / 2
  let a = abs(v({$core}xtail_sw))
  let logic = (logic + a + abs(logic - a)) / 2
  let a = (v({$core}xtail_en_buf) lt half) * abs(v({$core}xtail_en_buf) - v({$core}xtail_sw))
  let logic = (logic + a + abs(logic - a)) / 2

  * buffer: follower gate to source, sink drain
  * While en is low the outputs are held at vdd, so the sink terms count only while en is high.
  let enabled = v(en) gt half
  let buffer = abs(v(tp) - v(outp))
  let a = abs(v(tn) - v(outn))
  let buffer = (buffer + a + abs(buffer - a)) / 2
  let a = enabled * abs(v({$buf}sinkp))
  let buffer = (buffer + a + abs(buffer - a)) / 2
  let a = enabled * abs(v({$buf}sinkn))
  let buffer = (buffer + a + abs(buffer - a)) / 2
  let a = enabled * abs(v({$buf}sinkp) - v({$buf}bias))
  let buffer = (buffer + a + abs(buffer - a)) / 2
  let a = enabled * abs(v({$buf}sinkn) - v({$buf}bias))
  let buffer = (buffer + a + abs(buffer - a)) / 2
  let a = (1 - enabled) * abs(v({$buf}sinkp)) - (1 - enabled) * v(vdd) - enabled * 100
  let excess = (excess + a + abs(excess - a)) / 2
  let a = (1 - enabled) * abs(v({$buf}sinkn)) - (1 - enabled) * v(vdd) - enabled * 100
  let excess = (excess + a + abs(excess - a)) / 2

  * every class at once
  let total = (pair + var + abs(pair - var)) / 2
  let total = (total + switch + abs(total - switch)) / 2
  let total = (total + logic + abs(total - logic)) / 2
  let total = (total + buffer + abs(total - buffer)) / 2

  * each en rising edge
  let i = 0
  while i < length(rises)
    if rises[i] > 0
      let t0 = rises[i]
      let t1 = rise_ends[i]
      let t0a = t0 + 0.05n

      * start-up to 0.8 Vppd and the swing held over the last 10 ns
      meas tran t_up when vda=0.4 rise=1 from=$&t0
      let startup_ns = (t_up - t0a) * 1e9
      let t_hold = t1 - 10n
      meas tran swing pp vd from=$&t_hold to=$&t1
      meas tran out_swing pp vo from=$&t_hold to=$&t1
      meas tran tail_min min v(xdiv.tail) from=$&t_hold to=$&t1
      echo "run $run, en rising at $&t0: start-up $&startup_ns ns, swing $&swing Vppd"
      if startup_ns > $startup_worst
        set startup_worst = $&startup_ns
      end
      if swing < $swing_least
        set swing_least = $&swing
      end
      if out_swing < $out_least
        set out_least = $&out_swing
      end
      if tail_min < $tail_least
        set tail_least = $&tail_min
      end

      * stress from the edge to 30 ns past the start-up
      * The window runs past the first 30 ns after en, because the tail's start delay
      * would otherwise leave the swing's growth outside it.
      let t_start_end = t_up + 30n
      meas tran s_start max total from=$&t0 to=$&t_start_end
      if s_start > $start_worst
        set start_worst = $&s_start
      end

      * steady stress over the last 40 ns
      let t_steady = t1 - 40n
      meas tran s_pair max pair from=$&t_steady to=$&t1
      meas tran s_var max var from=$&t_steady to=$&t1
      meas tran s_switch max switch from=$&t_steady to=$&t1
      meas tran s_logic max logic from=$&t_steady to=$&t1
      meas tran s_buffer max buffer from=$&t_steady to=$&t1
      meas tran s_excess max excess from=$&t_steady to=$&t1
      echo "run $run steady stress: pair $&s_pair, varactor $&s_var, switch $&s_switch, logic $&s_logic, buffer $&s_buffer V"
      if s_pair > $pair_steady
        set pair_steady = $&s_pair
      end
      if s_var > $var_steady
        set var_steady = $&s_var
      end
      if s_switch > $switch_steady
        set switch_steady = $&s_switch
      end
      if s_logic > $logic_steady
        set logic_steady = $&s_logic
      end
      if s_buffer > $buffer_steady
        set buffer_steady = $&s_buffer
      end
      if s_excess > $excess_worst
        set excess_worst = $&s_excess
      end

      * steady tail current, average and RMS
      meas tran tail_avg avg itail from=$&t_steady to=$&t1
      meas tran tail_rms rms itail from=$&t_steady to=$&t1
      meas tran macro_vdd avg ivdd from=$&t_steady to=$&t1
      echo "run $run steady tail current: $&tail_avg mA average, $&tail_rms mA RMS; macro vdd $&macro_vdd mA"
      if tail_avg > $tail_most
        set tail_most = $&tail_avg
      end
      if tail_rms > $tail_rms_most
        set tail_rms_most = $&tail_rms
      end

      * collect rising zero crossings from 0.8 Vppd to the phase's end
      let crossing = vector(1000) * 0
      let n = 0
      let t_next = t_up
      let t_last = t1 - 1n
      while t_next < t_last
        meas tran t_cross when vd=0 rise=1 from=$&t_next
        let crossing[n] = t_cross
        let n = n + 1
        let t_next = t_cross + 0.1n
      end

      * find the last 10-period window off the final frequency by more than 0.1%
      let f_final = 20 / (crossing[n - 1] - crossing[n - 21])
      let settle = t_up
      let k = 0
      while k < n - 10
        let f = 10 / (crossing[k + 10] - crossing[k])
        if abs(f / f_final - 1) > 1e-3
          let settle = crossing[k + 10]
        end
        let k = k + 1
      end
      let freq_settle_ns = (settle - t0a) * 1e9
      let f_final_ghz = f_final / 1e9
      echo "run $run, en rising at $&t0: $&n periods, final $&f_final_ghz GHz, settled after $&freq_settle_ns ns"
      if freq_settle_ns > $freq_settle_worst
        set freq_settle_worst = $&freq_settle_ns
      end
    end
    let i = i + 1
  end

  * each en falling edge
  let i = 0
  while i < length(falls)
    if falls[i] > 0
      let t0 = falls[i]
      let t1 = fall_ends[i]
      meas tran s_fall max total from=$&t0 to=$&t1
      meas tran f_pair max pair from=$&t0 to=$&t1
      meas tran f_var max var from=$&t0 to=$&t1
      meas tran f_switch max switch from=$&t0 to=$&t1
      meas tran f_logic max logic from=$&t0 to=$&t1
      meas tran f_buffer max buffer from=$&t0 to=$&t1
      echo "run $run, en falling at $&t0: stress $&s_fall V, pair $&f_pair, varactor $&f_var, switch $&f_switch, logic $&f_logic, buffer $&f_buffer V"
      if s_fall > $start_worst
        set start_worst = $&s_fall
      end
    end
    let i = i + 1
  end

  * each band change
  let i = 0
  while i < length(changes)
    if changes[i] > 0
      let t0 = changes[i]
      let t1 = change_ends[i]
      let t0a = t0 + 0.05n

      * stress over the whole phase, the change included
      meas tran s_pair max pair from=$&t0 to=$&t1
      meas tran s_var max var from=$&t0 to=$&t1
      meas tran s_switch max switch from=$&t0 to=$&t1
      meas tran s_logic max logic from=$&t0 to=$&t1
      meas tran s_buffer max buffer from=$&t0 to=$&t1
      meas tran s_excess max excess from=$&t0 to=$&t1
      echo "run $run band change stress: pair $&s_pair, varactor $&s_var, switch $&s_switch, logic $&s_logic, buffer $&s_buffer V"
      if s_pair > $pair_steady
        set pair_steady = $&s_pair
      end
      if s_var > $var_steady
        set var_steady = $&s_var
      end
      if s_switch > $switch_steady
        set switch_steady = $&s_switch
      end
      if s_logic > $logic_steady
        set logic_steady = $&s_logic
      end
      if s_buffer > $buffer_steady
        set buffer_steady = $&s_buffer
      end
      if s_excess > $excess_worst
        set excess_worst = $&s_excess
      end

      * least swing in 2 ns windows
      let t_window = t0
      while t_window < t1 - 1n
        let t_window_end = t_window + 2n
        meas tran swing_window pp vd from=$&t_window to=$&t_window_end
        if swing_window < $band_swing_least
          set band_swing_least = $&swing_window
        end
        let t_window = t_window_end
      end

      * frequency settling to the new band
      let crossing = vector(1000) * 0
      let n = 0
      let t_next = t0
      let t_last = t1 - 1n
      while t_next < t_last
        meas tran t_cross when vd=0 rise=1 from=$&t_next
        let crossing[n] = t_cross
        let n = n + 1
        let t_next = t_cross + 0.1n
      end

      * find the last 10-period window off the new frequency by more than 0.1%
      let f_final = 20 / (crossing[n - 1] - crossing[n - 21])
      let settle = t0a
      let k = 0
      while k < n - 10
        let f = 10 / (crossing[k + 10] - crossing[k])
        if abs(f / f_final - 1) > 1e-3
          let settle = crossing[k + 10]
        end
        let k = k + 1
      end
      let band_settle_ns = (settle - t0a) * 1e9
      let f_final_ghz = f_final / 1e9
      echo "run $run, band change at $&t0: final $&f_final_ghz GHz, settled after $&band_settle_ns ns"
      if band_settle_ns > $band_settle_worst
        set band_settle_worst = $&band_settle_ns
      end
    end
    let i = i + 1
  end
end

* report
let stress_all = $pair_steady
if $var_steady > stress_all
  let stress_all = $var_steady
end
if $switch_steady > stress_all
  let stress_all = $switch_steady
end
if $logic_steady > stress_all
  let stress_all = $logic_steady
end
if $buffer_steady > stress_all
  let stress_all = $buffer_steady
end
echo "startup_ns = $startup_worst"
echo "swing_vppd = $swing_least"
echo "out_vppd = $out_least"
echo "div_tail_vds_v = $tail_least"
echo "freq_settle_ns = $freq_settle_worst"
echo "band_settle_ns = $band_settle_worst"
echo "band_swing_vppd = $band_swing_least"
echo "stress_pair_v = $pair_steady"
echo "stress_varactor_v = $var_steady"
echo "stress_switch_v = $switch_steady"
echo "stress_logic_v = $logic_steady"
echo "stress_buffer_v = $buffer_steady"
echo "stress_start_v = $start_worst"
echo "stress_v = $&stress_all"
let stress_margin = stress_all - $start_worst
echo "stress_start_margin_v = $&stress_margin"
echo "stress_vdd_excess_v = $excess_worst"
echo "tail_ma = $tail_most"
echo "tail_rms_ma = $tail_rms_most"
.endc
.end
