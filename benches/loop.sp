* loop: loop gain of every feedback loop

.include ../spice/duidac_core.sp

.csparam vddc = {vdd}  $ the corner's supply, for the alter statements below

Vsup vsup 0 {vdd}
Rsup vsup vdd 1  $ supply source impedance
Vrsup vrsup 0 {vdd}  $ the reference's own supply (iref is the bench's)
Iref vrsup iref dc 1u  $ 1 uA into the iref pin
Rref vrsup iref 10g  $ its output impedance (a cascoded source)
Vrng rngs 0 {vdd}
Rrng rngs rng 1k
Vvcm vcms 0 0.65
Rvcm vcms vcm 1k  $ TIA common-mode output impedance
Vio iom iout 0  $ output (sink) current, read through a zero-volt source: positive into the pin
Rtia iom tia 1k  $ TIA input
Vtia tia 0 0.65  $ TIA virtual ground, at vcm
Iinj 0 dump dc 0 ac 0  $ regulator loop: current injection into dump (the driving side of the break)

* code levels: q (cells to the output) and qb (cells to dump), one source each, 1 kOhm to every stage input
Vq qs 0 0
Vqb qbs 0 {vdd}
Rq1 qs q1 1k
Rq2 qs q2 1k
Rq3 qs q3 1k
Rq4 qs q4 1k
Rq5 qs q5 1k
Rq6 qs q6 1k
Rq7 qs q7 1k
Rq8 qs q8 1k
Rq9 qs q9 1k
Rq10 qs q10 1k
Rq11 qs q11 1k
Rq12 qs q12 1k
Rq13 qs q13 1k
Rq14 qs q14 1k
Rq15 qs q15 1k
Rq16 qs q16 1k
Rq17 qs q17 1k
Rq18 qs q18 1k
Rq19 qs q19 1k
Rqb1 qbs qb1 1k
Rqb2 qbs qb2 1k
Rqb3 qbs qb3 1k
Rqb4 qbs qb4 1k
Rqb5 qbs qb5 1k
Rqb6 qbs qb6 1k
Rqb7 qbs qb7 1k
Rqb8 qbs qb8 1k
Rqb9 qbs qb9 1k
Rqb10 qbs qb10 1k
Rqb11 qbs qb11 1k
Rqb12 qbs qb12 1k
Rqb13 qbs qb13 1k
Rqb14 qbs qb14 1k
Rqb15 qbs qb15 1k
Rqb16 qbs qb16 1k
Rqb17 qbs qb17 1k
Rqb18 qbs qb18 1k
Rqb19 qbs qb19 1k

XDUT vdd 0 iref vcm rng q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 iout dump duidac_an

* starting guess for every operating point: the replica loop's top node r and the gate line vbn (the
* replica's gate), between the two ranges' values. Without a guess the low range at code 255, vcm 0.65 V, ss,
* 1.32 V, -20 C once fell back to a transient operating point (doc/failures.md, 27); tools/loops.py refuses
* such a run.
.nodeset v(xdut.xbias.r)=0.6 v(xdut.vbn)=0.3
* noopiter: straight to gmin stepping, which every operating point here needed anyway; 40 % fewer Newton
* iterations an operating point, the same figures (doc/failures.md 36)
* KLU: half the bench's time at tt (most of it in the eight operating points), the same margins to 1e-7
.option noopiter klu

.control
foreach code 0 255
  if $code = 0
    alter vq dc = 0
    alter vqb dc = $&vddc
  else
    alter vq dc = $&vddc
    alter vqb dc = 0
  end
  foreach rg 1 0
    if $rg = 1
      alter vrng dc = $&vddc
      set rt = hi
    else
      alter vrng dc = 0
      set rt = lo
    end
    foreach vt 065 090
      let vcmv = $vt / 100
      alter vvcm dc = $&vcmv
      alter vtia dc = $&vcmv
      set cond = c{$code}_{$rt}_v{$vt}
      echo condition $cond: code $code, rng $rg, vcm $&vcmv V

      op
      let dump_err_mv = 1000 * (v(dump) - v(vcm))
      let r_v = v(xdut.xbias.r)
      let vdrvh_v = v(xdut.vdrvh)
      let iout_ua = 1e6 * i(vio)
      echo op_dump_err_{$cond}_mv = $&dump_err_mv
      echo op_r_{$cond}_v = $&r_v
      echo op_vdrvh_{$cond}_v = $&vdrvh_v
      echo op_iout_{$cond}_ua = $&iout_ua

      * regulator: voltage run, then current run (Tian)
      alter @v.xdut.xreg.vlb[acmag] = 1
      ac dec 40 10 10g
      set vplot = $curplot
      let vret = v(dump)
      let vfwd = v(xdut.xreg.dump_s)
      alter @v.xdut.xreg.vlb[acmag] = 0
      alter @iinj[acmag] = 1
      ac dec 40 10 10g
      let iprobe = i(v.xdut.xreg.vlb)
      wrdata reg_{$cond}.dat {$vplot}.vret {$vplot}.vfwd iprobe
      alter @iinj[acmag] = 0

      * bias replica loop: voltage injection at r
      alter @v.xdut.xbias.vlb[acmag] = 1
      ac dec 40 10 10g
      let vret = v(xdut.xbias.r)
      let vfwd = v(xdut.xbias.r_s)
      let iprobe = i(v.xdut.xbias.vlb)
      wrdata bias_{$cond}.dat vret vfwd iprobe
      alter @v.xdut.xbias.vlb[acmag] = 0

      * vdrvh buffer: voltage injection at vdrvh
      alter @v.xdut.xbias.vlbd[acmag] = 1
      ac dec 40 10 10g
      let vret = v(xdut.vdrvh)
      let vfwd = v(xdut.xbias.vdrvh_s)
      let iprobe = i(v.xdut.xbias.vlbd)
      wrdata buf_{$cond}.dat vret vfwd iprobe
      alter @v.xdut.xbias.vlbd[acmag] = 0
    end
  end
end
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
