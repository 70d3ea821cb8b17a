* kickback on the top plates over six comparisons, controls held

.param vrefp=0.641 vrefn=0 common=0.9 differential=0.5m
* the first clkc waits 1 ns instead of the hold delay, so the sampling gates
* are open when the held values are read
.param hold=1n logic=0.24n window=0.75n time_limit=2n

vsupply vdd 0 {vdd}
vreferencep vrefp 0 {vrefp}
vreferencen vrefn 0 {vrefn}
vcommon common 0 {common}
isink ibias 0 10u
vdifferential differential 0 {differential}
einp vinp common differential 0 0.5
einn vinn common differential 0 -0.5

* the sequencer runs clkc as in a conversion, but its controls go nowhere
vsample sample 0 pulse({vdd} 0 8n 20p 20p 30n 40n)
xsar sample outp outn clkc ctlp4 ctlp3 ctlp2 ctlp1 ctlp0 ctln4 ctln3 ctln2 ctln1 ctln0
+ bit5 bit4 bit3 bit2 bit1 bit0 done1 done2 done3 done4 done5 done6 vdd 0 sar_logic
+ hold={hold} logic={logic} window={window} time_limit={time_limit}
xblock vinp vinn sample clkc 0 0 0 0 0 0 0 0 0 0
+ outp outn vrefp vrefn ibias vdd 0 sar_backend
cloadp outp 0 10f
cloadn outn 0 10f

* timing of the sequencer, read back in the control script
vhold hold_value 0 {hold}
vlogic logic_value 0 {logic}
vwindow window_value 0 {window}

.control
set num_threads=1

* made before the first analysis, in the const plot, which outlasts reset
let input = 0.5m
let early = 10p
let falling = 8n + 10p
let kick_p_mv = 0
let kick_n_mv = 0
let kick_mv = 0

foreach side 1 -1
  let level = $side*input
  alterparam differential = $&level
  reset
  tran 10p 22n 0 20p
  let half = v(vdd)[0]/2
  let hold_s = v(hold_value)[0]
  let after = v(logic_value)[0] + v(window_value)[0]

  * held values just before the first clkc, then every decision and reset
  * up to where a seventh clkc would rise
  let first = falling + hold_s - early
  meas tran held_p find v(xblock.topp) at=$&first
  meas tran held_n find v(xblock.topn) at=$&first
  let last = 21n
  meas tran high integ v(done6) from=$&falling to=$&last
  let sixth = last - high/(2*half)
  let ending = sixth + after
  meas tran top_p_max max v(xblock.topp) from=$&first to=$&ending
  meas tran top_p_min min v(xblock.topp) from=$&first to=$&ending
  meas tran top_n_max max v(xblock.topn) from=$&first to=$&ending
  meas tran top_n_min min v(xblock.topn) from=$&first to=$&ending
  let deviation_p = 1e3*abs(top_p_max - held_p)
  if 1e3*abs(held_p - top_p_min) gt deviation_p
    let deviation_p = 1e3*abs(held_p - top_p_min)
  end
  let deviation_n = 1e3*abs(top_n_max - held_n)
  if 1e3*abs(held_n - top_n_min) gt deviation_n
    let deviation_n = 1e3*abs(held_n - top_n_min)
  end
  if deviation_p gt kick_p_mv
    let kick_p_mv = deviation_p
  end
  if deviation_n gt kick_n_mv
    let kick_n_mv = deviation_n
  end
  echo input $&level sixth decision at $&sixth plates p $&deviation_p mV n $&deviation_n mV
end

let kick_mv = kick_p_mv
if kick_n_mv gt kick_mv
  let kick_mv = kick_n_mv
end
setplot const
print kick_p_mv kick_n_mv kick_mv
.endc
.end
