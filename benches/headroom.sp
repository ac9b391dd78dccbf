Witlev difference amplifier headroom
* least Vds - Vdsat over the DDA's transistors, RF off, at the threshold 7 power and at +2 dBm

.include circuits/witlev_core.spice
.include benches/core_bench.inc
.include benches/trim_zero.inc
.param amp=0

* 850 MHz from 50 ohm into the 50 ohm termination, amp is the peak at RFIN
bsource src 0 v = 2*{amp}*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50


.control
set num_threads=1
option klu
* The trim DAC's sources are listed; its switches and inverters work in triode.
set nmos = ( xmn0 xmta xmtb xmt2 xmt3 xo1 xo2 xomp xotd xota xotb xdn )
set nlvt = ( xma1 xma2 xmb1 xmb2 xoq1 xoq2 xoq3 xoq4 )
set plvt = ( xmp1 xmp2 xmp3 xop1 xop2 xopd xops xopt xol1 xol2 xdr xdu5 xdu4 xdu3 xdu2 xdu1 xdu0 xduh )
* state kept in variables, since every reset starts a new plot
set least = 1e6
set least_limit = 1e6

* zero signal, the threshold 7 power (0.708 mW, 266 mV peak) and +2 dBm (1.585 mW, 398 mV peak)
set index = 0
foreach amplitude 0 0.26608 0.39811
  if $index = 0
    set level = zero
  end
  if $index = 1
    set level = code7
  end
  if $index = 2
    set level = limit
  end
  alterparam amp = $amplitude
  reset
  save v(xcore.out)
  foreach device $nmos
    save @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach device $nlvt
    save @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  foreach device $plvt
    save @m.xcore.xdda.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xdda.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
  tran 25p 150n 0 25p
  meas tran out_level avg v(xcore.out) from=100n to=150n
  echo "out_{$level} = $&out_level"
  set level_least = 1e6
  foreach device $nmos
    meas tran vds avg @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8[vds] from=100n to=150n
    meas tran vdsat avg @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8[vdsat] from=100n to=150n
    let margin = 1000*(vds - vdsat)
    echo "margin_{$device}_{$level} = $&margin"
    if margin < $level_least
      set level_least = "$&margin"
    end
  end
  foreach device $nlvt
    meas tran vds avg @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] from=100n to=150n
    meas tran vdsat avg @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=100n to=150n
    let margin = 1000*(vds - vdsat)
    echo "margin_{$device}_{$level} = $&margin"
    if margin < $level_least
      set level_least = "$&margin"
    end
  end
  foreach device $plvt
    meas tran vds avg @m.xcore.xdda.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] from=100n to=150n
    meas tran vdsat avg @m.xcore.xdda.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=100n to=150n
    let margin = 1000*(vds - vdsat)
    echo "margin_{$device}_{$level} = $&margin"
    if margin < $level_least
      set level_least = "$&margin"
    end
  end
  if $index = 2
    set least_limit = $level_least
  else
    if $level_least < $least
      set least = $level_least
    end
  end
  let next = $index + 1
  set index = "$&next"
end
echo "margin_mv = $least"
echo "limit_margin_mv = $least_limit"
.endc
.end
