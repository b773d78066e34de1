CICLA TDC flop offset bench
.include header.spice
.include params.spice
.include cells.spice
.include parents.spice

.param tclk=200p
.csparam window_lo={window_lo}
.csparam window_hi={window_hi}
.csparam steps={steps}
.csparam half={vdd/2}

Vsup vdd 0 {vdd}

* complementary phases crossing at 100 ps, through kit buffers and output buffers
Vsd sd 0 pulse(0 {vdd} 90p 20p 20p 105p 250p)
Vsdb sdb 0 pulse({vdd} 0 90p 20p 20p 105p 250p)
Xdd 0 vdd sd pd BUFx2_ASAP7_75t_L
Xddb 0 vdd sdb pdb BUFx2_ASAP7_75t_L
Cpd pd 0 {1f*wire_scale*cap_scale}
Cpdb pdb 0 {1f*wire_scale*cap_scale}
Xbd vdd 0 pd d od cicla_outbuf
Xbdb vdd 0 pdb db odb cicla_outbuf
Cod od 0 {20f*wire_scale*cap_scale}
Codb odb 0 {20f*wire_scale*cap_scale}
Cd d 0 {1f*wire_scale*cap_scale}
Cdb db 0 {1f*wire_scale*cap_scale}

* clock through a kit buffer
Vsc sc 0 pulse(0 {vdd} {tclk} 20p 20p 400p 1n)
Xdc 0 vdd sc clk BUFx2_ASAP7_75t_L
Cclk clk 0 {1.2f*wire_scale*cap_scale}

* flop under test and its mirror, as k and k+4 in the TDC
Xa vdd 0 clk d db qa qba cicla_saff
Xb vdd 0 clk db d qb qbb cicla_saff
Cqa qa 0 {1f*wire_scale*cap_scale}
Cqb qb 0 {1f*wire_scale*cap_scale}

* Start from latches holding q = start and skip the operating point, as in the TDC bench
.ic v(qa)={vdd*start} v(qba)={vdd*(1-start)} v(xa.sn)={vdd} v(xa.sp)={vdd} v(xa.snb)=0 v(xa.spb)=0
.ic v(qb)={vdd*(1-start)} v(qbb)={vdd*start} v(xb.sn)={vdd} v(xb.sp)={vdd} v(xb.snb)=0 v(xb.spb)=0

* The kit buffer cells need a looser current tolerance. At the default, a cell held
* low takes about twenty Newton iterations at every time point.
.options abstol=1e-10

.control
set num_threads=1
let lo = window_lo
let hi = window_hi
let step = 0
while step < steps
  let mid = (lo + hi) / 2
  let stop = mid + 400e-12
  alterparam tclk = $&mid
  reset
  tran 0.5p $&stop 0 0.5p uic
  let split = abs(v(xa.sn) - v(xa.sp))
  meas tran clock when v(clk)=half rise=1
  meas tran settled when split=half cross=1
  let inputs = v(d) - v(db)
  meas tran crossing when inputs=0 rise=1 td=50p
  let last = length(time) - 1
  let decision = v(qa)[last]
  echo "trial $&step at $&mid clock $&clock settled $&settled q $&decision crossing $&crossing"
  if decision > half
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
.endc
.end
