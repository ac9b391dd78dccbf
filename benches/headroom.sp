Witlev difference amplifier headroom
* least Vds - Vdsat over the DDA's transistors, RF off and at the threshold 7 power

.include circuits/witlev_core.spice
.include benches/core_bench.inc
.param amp=0

* 850 MHz from 50 ohm into the 50 ohm termination, amp is the peak at RFIN
bsource src 0 v = 2*{amp}*sin(2*3.141592653589793*850e6*time)
rsource src rfin 50
rterm rfin 0 50


.control
set num_threads=1
let least = 1e6

* zero signal, then the power of threshold 7 (0.708 mW, 266 mV peak)
foreach amplitude 0 0.26608
  if $amplitude = 0
    set level = zero
  else
    set level = code7
  end
  alterparam amp = $amplitude
  reset
  save v(xcore.out)
  foreach device xmn0 xmta1 xmta2 xmtb1 xmtb2 xmt2
    save @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8[vdsat]
  end
  foreach device xma1 xma2 xmb1 xmb2
    save @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  end
  foreach device xmp1 xmp2 xmp3
    save @m.xcore.xdda.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xcore.xdda.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
  end
  tran 25p 150n 0 25p
  meas tran out_level avg v(xcore.out) from=100n to=150n
  echo "out_{$level} = $&out_level"
  foreach device xmn0 xmta1 xmta2 xmtb1 xmtb2 xmt2
    meas tran vds avg @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8[vds] from=100n to=150n
    meas tran vdsat avg @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8[vdsat] from=100n to=150n
    let margin = 1000*(vds - vdsat)
    echo "margin_{$device}_{$level} = $&margin"
    if margin < least
      let least = margin
    end
  end
  foreach device xma1 xma2 xmb1 xmb2
    meas tran vds avg @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8_lvt[vds] from=100n to=150n
    meas tran vdsat avg @m.xcore.xdda.{$device}.msky130_fd_pr__nfet_01v8_lvt[vdsat] from=100n to=150n
    let margin = 1000*(vds - vdsat)
    echo "margin_{$device}_{$level} = $&margin"
    if margin < least
      let least = margin
    end
  end
  foreach device xmp1 xmp2 xmp3
    meas tran vds avg @m.xcore.xdda.{$device}.msky130_fd_pr__pfet_01v8_lvt[vds] from=100n to=150n
    meas tran vdsat avg @m.xcore.xdda.{$device}.msky130_fd_pr__pfet_01v8_lvt[vdsat] from=100n to=150n
    let margin = 1000*(vds - vdsat)
    echo "margin_{$device}_{$level} = $&margin"
    if margin < least
      let least = margin
    end
  end
end
echo "margin_mv = $&least"
.endc
.end
