v {xschem version=3.4.7 file_version=1.2
* dc testbench of dac8_core: one sweep of the code with clk high, outp and outn into 1 kohm and 1 pF
}
G {}
K {}
V {}
S {}
E {}

T {clk is held high, so every latch is transparent. Vcode sweeps the code from 0 to 255 in one .dc run,
and the bit sources put its bits on d[7:0] through the nets bit0 to bit7. The load currents go to the data file for tersize.measure.} -600 -200 0 0 0.3 0.3 {}
C {dac8_core.sym} 0 0 0 0 {name=xdac}
C {lab_pin.sym} -80 20 0 0 {name=l3 lab=bit7,bit6,bit5,bit4,bit3,bit2,bit1,bit0}
C {lab_pin.sym} -80 40 0 0 {name=l4 lab=clk}
C {lab_pin.sym} -80 60 0 0 {name=l5 lab=iref}
C {lab_pin.sym} 80 20 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 80 40 0 1 {name=l7 lab=0}
C {lab_pin.sym} 80 60 0 1 {name=l8 lab=outp}
C {lab_pin.sym} 80 80 0 1 {name=l9 lab=outn}
C {vsource.sym} -600 300 0 0 {name=Vsupply value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -600 270 0 0 {name=l10 lab=vdd}
C {lab_pin.sym} -600 330 0 0 {name=l11 lab=0}
C {isource.sym} -450 300 0 0 {name=Iref value=CACE\{iref\}u}
C {lab_pin.sym} -450 270 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -450 330 0 0 {name=l13 lab=iref}
C {vsource.sym} -300 300 0 0 {name=Vclk value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -300 270 0 0 {name=l14 lab=clk}
C {lab_pin.sym} -300 330 0 0 {name=l15 lab=0}
C {vsource.sym} -150 300 0 0 {name=Vcode value=0 savecurrent=false}
C {lab_pin.sym} -150 270 0 0 {name=l1 lab=code}
C {lab_pin.sym} -150 330 0 0 {name=l2 lab=0}
C {vsource.sym} 150 300 0 0 {name=Vmeasp value=0 savecurrent=false}
C {lab_pin.sym} 150 270 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 150 330 0 0 {name=l17 lab=loadp}
C {res.sym} 300 300 0 0 {name=Rloadp value=1k m=1}
C {lab_pin.sym} 300 270 0 0 {name=l18 lab=loadp}
C {lab_pin.sym} 300 330 0 0 {name=l19 lab=outp}
C {capa.sym} 450 300 0 0 {name=Cloadp value=1p m=1}
C {lab_pin.sym} 450 270 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} 450 330 0 0 {name=l21 lab=outp}
C {vsource.sym} 600 300 0 0 {name=Vmeasn value=0 savecurrent=false}
C {lab_pin.sym} 600 270 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} 600 330 0 0 {name=l23 lab=loadn}
C {res.sym} 750 300 0 0 {name=Rloadn value=1k m=1}
C {lab_pin.sym} 750 270 0 0 {name=l24 lab=loadn}
C {lab_pin.sym} 750 330 0 0 {name=l25 lab=outn}
C {capa.sym} 900 300 0 0 {name=Cloadn value=1p m=1}
C {lab_pin.sym} 900 270 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} 900 330 0 0 {name=l27 lab=outn}
T {Vcode sweeps in steps of half a code, 544 values from 0 to 271.5. Sweep value x belongs to step s = floor(x + 0.25),
and step s applies the code of point n = |s - 16|: points 16 down to 1 first, as a warm-up from the cold start, then points 0 to 255.
Point n takes d[7:4] from n in binary and d[3:0] from n XOR (n >> 1), so each step moves one of d[3:0]
or the thermometer by one segment. At the first value of a step (hold = 1) Bclampp and Bclampn hold outp and outn
near their nominal levels through 10 ohm; at the second (hold = 0) they carry nothing, and that value is the one written.} -600 450 0 0 0.3 0.3 {}
C {bsource.sym} -600 550 0 0 {name=Bd0 VAR=V FUNC="\{vdd\} * (floor((v(point) + 1.5) / 2) - 2 * floor((v(point) + 1.5) / 4))" m=1}
C {lab_pin.sym} -600 520 0 0 {name=l28 lab=bit0}
C {lab_pin.sym} -600 580 0 0 {name=l29 lab=0}
C {bsource.sym} -450 550 0 0 {name=Bd1 VAR=V FUNC="\{vdd\} * (floor((v(point) + 2.5) / 4) - 2 * floor((v(point) + 2.5) / 8))" m=1}
C {lab_pin.sym} -450 520 0 0 {name=l30 lab=bit1}
C {lab_pin.sym} -450 580 0 0 {name=l31 lab=0}
C {bsource.sym} -300 550 0 0 {name=Bd2 VAR=V FUNC="\{vdd\} * (floor((v(point) + 4.5) / 8) - 2 * floor((v(point) + 4.5) / 16))" m=1}
C {lab_pin.sym} -300 520 0 0 {name=l32 lab=bit2}
C {lab_pin.sym} -300 580 0 0 {name=l33 lab=0}
C {bsource.sym} -150 550 0 0 {name=Bd3 VAR=V FUNC="\{vdd\} * (floor((v(point) + 8.5) / 16) - 2 * floor((v(point) + 8.5) / 32))" m=1}
C {lab_pin.sym} -150 520 0 0 {name=l34 lab=bit3}
C {lab_pin.sym} -150 580 0 0 {name=l35 lab=0}
C {bsource.sym} 0 550 0 0 {name=Bd4 VAR=V FUNC="\{vdd\} * (floor((v(point) + 0.5) / 16) - 2 * floor((v(point) + 0.5) / 32))" m=1}
C {lab_pin.sym} 0 520 0 0 {name=l36 lab=bit4}
C {lab_pin.sym} 0 580 0 0 {name=l37 lab=0}
C {bsource.sym} 150 550 0 0 {name=Bd5 VAR=V FUNC="\{vdd\} * (floor((v(point) + 0.5) / 32) - 2 * floor((v(point) + 0.5) / 64))" m=1}
C {lab_pin.sym} 150 520 0 0 {name=l38 lab=bit5}
C {lab_pin.sym} 150 580 0 0 {name=l39 lab=0}
C {bsource.sym} 300 550 0 0 {name=Bd6 VAR=V FUNC="\{vdd\} * (floor((v(point) + 0.5) / 64) - 2 * floor((v(point) + 0.5) / 128))" m=1}
C {lab_pin.sym} 300 520 0 0 {name=l40 lab=bit6}
C {lab_pin.sym} 300 580 0 0 {name=l41 lab=0}
C {bsource.sym} 450 550 0 0 {name=Bd7 VAR=V FUNC="\{vdd\} * (floor((v(point) + 0.5) / 128) - 2 * floor((v(point) + 0.5) / 256))" m=1}
C {lab_pin.sym} 450 520 0 0 {name=l42 lab=bit7}
C {lab_pin.sym} 450 580 0 0 {name=l43 lab=0}
C {bsource.sym} -600 800 0 0 {name=Bpoint VAR=V FUNC="abs(floor(v(code) + 0.25) - 16)" m=1}
C {lab_pin.sym} -600 770 0 0 {name=l44 lab=point}
C {lab_pin.sym} -600 830 0 0 {name=l45 lab=0}
C {bsource.sym} -450 800 0 0 {name=Bhold VAR=V FUNC="(v(code) - floor(v(code) + 0.25)) < 0.25" m=1}
C {lab_pin.sym} -450 770 0 0 {name=l46 lab=hold}
C {lab_pin.sym} -450 830 0 0 {name=l47 lab=0}
C {bsource.sym} -300 800 0 0 {name=Bclampp VAR=I FUNC="v(hold) * 0.1 * (v(outp) - v(vdd) + 1k * CACE\{iref\}u * v(point))" m=1}
C {lab_pin.sym} -300 770 0 0 {name=l48 lab=outp}
C {lab_pin.sym} -300 830 0 0 {name=l49 lab=0}
C {bsource.sym} -150 800 0 0 {name=Bclampn VAR=I FUNC="v(hold) * 0.1 * (v(outn) - v(vdd) + 1k * CACE\{iref\}u * (255 - v(point)))" m=1}
C {lab_pin.sym} -150 770 0 0 {name=l50 lab=outn}
C {lab_pin.sym} -150 830 0 0 {name=l51 lab=0}
C {code_shown.sym} 700 700 0 0 {name=MODELS only_toplevel=false value="
.lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.option seed=CACE\{iterations\}
.include CACE\{DUT_path\}
"}
C {code_shown.sym} 700 900 0 0 {name=CONTROL only_toplevel=false value="
.control
* The kit's compatible mode solves every point of a .dc sweep from a cold start, where this core
* needs gmin stepping. We leave it once the deck and its mismatch draw are read. The unset alone
* does nothing until ngspice sources a script.
unset ngbehavior
echo \"*ng_script\" > leave_compat.sp
source leave_compat.sp

* one LSB moves a load node by only 1 mV, which the default reltol can leave unresolved
option reltol=1e-5
option bypass=1

* With the default gmin of 1e-12 S, Newton left up to 43 points of a sweep on the extracted core to
* gmin stepping from a cold start. 1e-10 S across each junction left 4, and moved INL and DNL by
* 0.0002 LSB and full scale by 14 nA at tt_m40C_1v32
option gmin=1e-10

* A point that Newton has not solved in 100 iterations goes straight to gmin stepping: noopiter
* leaves out the cold Newton run of up to itl1 iterations that would come first. Most flips take
* 13 to 22 iterations, and the points that fall did not converge in 400 or 3,000 either. On the
* extracted core at tt_27C_1v20, sample 1, this gave the currents of itl2 400 with the cold run
* within 3 pA in half the time (design review, The dc sweep on the extracted core).
option itl1=500
option itl2=100
option noopiter

* With KLU's default pivrel of 1e-3, one shuffled order of the extracted core hung at
* sf_m40C_1v08 in the fallbacks after gmin stepping. With 0.1 all five orders finished and
* agreed there and at tt_27C_1v20 (design review, The clamped sweep).
option klu
option pivrel=0.1
save vmeasp#branch vmeasn#branch vdd bit0 bit1 bit2 bit3 bit4 bit5 bit6 bit7
set wr_singlescale

* Each code takes two sweep values. At the first, Bclampp and Bclampn hold outp and outn at their
* nominal levels through 10 ohm while the latch and switch of the code flip: with the outputs
* free, such a flip took Newton hundreds of iterations at some codes, and with outn held 13
* (design review, The clamped sweep). At the second the clamps carry nothing, and only that
* value is written. The second value also takes the overshoot of the sweep's predictor, which
* starts each point from 2 v(n - 1) - v(n - 2) of every device.
*
* We start from point 16 and walk down to point 0 by single flips before the written points. With
* bypass on, the first 14 codes after a cold start kept up to 11 nA of error at fs_125C_1v20, and
* the first flip after a cold start falls into gmin stepping at most corners.
dc vcode 0 271.5 0.5

* the code that each point applied, read back from the bit nodes
let half = v(vdd) / 2
let sweep_code = (v(bit0) gt half) + 2 * (v(bit1) gt half) + 4 * (v(bit2) gt half) + 8 * (v(bit3) gt half)
let sweep_code = sweep_code + 16 * (v(bit4) gt half) + 32 * (v(bit5) gt half) + 64 * (v(bit6) gt half) + 128 * (v(bit7) gt half)

* the second sweep value of each code, where the clamps carry nothing; each load current flows
* from vdd through its 0 V source
let sweep_ioutp = i(vmeasp)
let sweep_ioutn = i(vmeasn)
let applied = vector(256)
let point_ioutp = vector(256)
let point_ioutn = vector(256)
let point = 0
repeat 256
  let applied[point] = sweep_code[2 * point + 33]
  let point_ioutp[point] = sweep_ioutp[2 * point + 33]
  let point_ioutn[point] = sweep_ioutn[2 * point + 33]
  let point = point + 1
end

* A point whose two load currents together miss full scale by more than 20 %, or the mean of the
* points inside those 20 % by more than 0.005 LSB, is solved again from a cold start without
* bypass. Without bypass the sum is the same at every code within 4 nA. With bypass on, gmin
* stepping has accepted false operating points here, with both outputs near a milliampere, and
* points after a cold start can be 0.1 uA off (tt_125C_1v32), 3.2 uA once (ss_125C_1v20), 17 to
* 23 nA (fs_125C_1v20) and 5 to 10 nA up to code 27 (ss_125C_1v08). A point still off keeps its
* value and fails the rows. The log counts these points.
let expected = 255e-6 * CACE\{iref\}
let total = point_ioutp + point_ioutn
let good = abs(total - expected) le 0.2 * expected
let middle = expected
if mean(good) > 0
  let middle = mean(total * good) / mean(good)
end
let point = 0
let solved = 0
repeat 256
  if abs(total[point] - expected) > 0.2 * expected or abs(total[point] - middle) > middle / 51000
    option bypass=0
    let at = point + 16.5
    alter vcode dc = $&at
    op
    set fixed = $curplot
    setplot dc1
    let point_ioutp[point] = \{$fixed\}.vmeasp#branch
    let point_ioutn[point] = \{$fixed\}.vmeasn#branch
    let solved = solved + 1
  end
  let point = point + 1
end
echo points solved again $&solved

* back to code order, in a plot of 256 points, since wrdata wants the scale's length
let code = vector(256) * 0 - 1
let ioutp = vector(256) * 0
let ioutn = vector(256) * 0
let point = 0
repeat 256
  let place = applied[point]
  let code[place] = place
  let ioutp[place] = point_ioutp[point]
  let ioutn[place] = point_ioutn[point]
  let point = point + 1
end
setplot new
let code = dc1.code
let ioutp = dc1.ioutp
let ioutn = dc1.ioutn
wrdata CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data code ioutp ioutn
.endc
"}
