Comparator offset seen on the floating top plate, slow ramp through the CDAC

* Options
.option method=gear

* Parameters
.param tck=31.25n
.param ramp=8m

* Force
VDD vdd 0 {vdd}
VMID mid_s 0 {vmid}
RMID mid_s vmid 10
CMID vmid 0 10n
VDRIVE drive_s 0 pwl(0 {vmid} {6*tck} {vmid} {70*tck} {vmid+ramp})
RDRIVE drive_s drive 10
VSTOP stop_s 0 pwl(0 {vdd} {5.5*tck} {vdd} {5.5*tck+0.2n} 0)
RSTOP stop_s stop 100
VCLK clk_s 0 dc 0 pulse(0 {vdd} {6.5*tck} 0.2n 0.2n {tck/2-0.2n} {tck})
RCLK clk_s clk_in 100

* DUT: the array with every bottom plate on one ramp, top switch, comparator and latch
XDAC top drive drive drive drive drive drive drive drive drive drive drive 0 cdac
XRESET vdd 0 top vmid stop top_switch
CW_TOP top 0 5f
XBUF clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_2
XCMP vdd 0 vmid top clk outp outn comparator
XLATCH vdd 0 outp outn q qb sr_latch
CLOAD q 0 2f

.control
set num_threads=1
save v(top) v(vmid) v(q) v(drive)
tran 20p 2.2u
let tck = 31.25n
let res = v(top) - v(vmid)
let k = 0
let last_one = 0
let first_zero = 0
while k < 64
  let tf = (6.5 + k)*tck
  let tread = (7 + k)*tck - 0.2n
  meas tran lvl find res at=$&tf
  meas tran dec find v(q) at=$&tread
  if dec gt 0.9
    let last_one = lvl
  else
    if first_zero eq 0
      let first_zero = lvl
    end
  end
  let k = k + 1
end
if first_zero eq 0
  echo "no decision flip within the ramp, so no trip point"
else
  let trip_uv = (last_one + first_zero)/2*1e6
  print trip_uv
end
.endc
.end
