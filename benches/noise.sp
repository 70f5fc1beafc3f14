* noise: output current noise at code 255, both ranges

.include ../spice/duidac_core.sp

.csparam vddc = {vdd}  $ the corner's supply, for the alter statements below

* sources and loads, every resistor of the bench noiseless (noisy=0)
* Vsup carries ac 1 because ngspice aborts .noise when its input source has no AC value.
Vsup vsup 0 dc {vdd} ac 1
Rsup vsup vdd 1 noisy=0  $ supply source impedance
Vrsup vrsup 0 {vdd}  $ the reference's own supply (iref is the bench's)
Iref vrsup iref dc 1u  $ 1 uA into the iref pin, noiseless
Rref vrsup iref 10g noisy=0  $ its output impedance (a cascoded source)
Vrng rngs 0 {vdd}
Rrng rngs rng 1k noisy=0
Vvcm vcms 0 0.75
Rvcm vcms vcm 1k noisy=0  $ TIA common-mode output impedance
Vio iom iout 0  $ output (sink) current, read through a zero-volt source: positive into the pin
Rtia iom tia 1k noisy=0  $ TIA input: the output current's noise is v(iom, tia) / 1 kOhm
Vtia tia 0 0.75  $ TIA virtual ground, at vcm

* code 255: q high, qb low, 1 kOhm to every stage input
Vq qs 0 {vdd}
Vqb qbs 0 0
Rq1 qs q1 1k noisy=0
Rq2 qs q2 1k noisy=0
Rq3 qs q3 1k noisy=0
Rq4 qs q4 1k noisy=0
Rq5 qs q5 1k noisy=0
Rq6 qs q6 1k noisy=0
Rq7 qs q7 1k noisy=0
Rq8 qs q8 1k noisy=0
Rq9 qs q9 1k noisy=0
Rq10 qs q10 1k noisy=0
Rq11 qs q11 1k noisy=0
Rq12 qs q12 1k noisy=0
Rq13 qs q13 1k noisy=0
Rq14 qs q14 1k noisy=0
Rq15 qs q15 1k noisy=0
Rq16 qs q16 1k noisy=0
Rq17 qs q17 1k noisy=0
Rq18 qs q18 1k noisy=0
Rq19 qs q19 1k noisy=0
Rqb1 qbs qb1 1k noisy=0
Rqb2 qbs qb2 1k noisy=0
Rqb3 qbs qb3 1k noisy=0
Rqb4 qbs qb4 1k noisy=0
Rqb5 qbs qb5 1k noisy=0
Rqb6 qbs qb6 1k noisy=0
Rqb7 qbs qb7 1k noisy=0
Rqb8 qbs qb8 1k noisy=0
Rqb9 qbs qb9 1k noisy=0
Rqb10 qbs qb10 1k noisy=0
Rqb11 qbs qb11 1k noisy=0
Rqb12 qbs qb12 1k noisy=0
Rqb13 qbs qb13 1k noisy=0
Rqb14 qbs qb14 1k noisy=0
Rqb15 qbs qb15 1k noisy=0
Rqb16 qbs qb16 1k noisy=0
Rqb17 qbs qb17 1k noisy=0
Rqb18 qbs qb18 1k noisy=0
Rqb19 qbs qb19 1k noisy=0

XDUT vdd 0 iref vcm rng q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 qb1 qb2 qb3 qb4 qb5 qb6 qb7 qb8 qb9 qb10 qb11 qb12 qb13 qb14 qb15 qb16 qb17 qb18 qb19 iout dump duidac_an

* starting guess and gmin stepping as in the loop bench (benches/loop.sp)
.nodeset v(xdut.xbias.r)=0.6 v(xdut.vbn)=0.3
.option noopiter

.control
set wr_singlescale
set wr_vecnames
foreach rg 1 0
  if $rg = 1
    alter vrng dc = $&vddc
    set rt = hi
  else
    alter vrng dc = 0
    set rt = lo
  end
  foreach vt 075 065 090
    let vcmv = $vt / 100
    alter vvcm dc = $&vcmv
    alter vtia dc = $&vcmv
    set cond = {$rt}_v{$vt}
    echo condition $cond: rng $rg and vcm $&vcmv V

    op
    let iout_ua = 1e6 * i(vio)
    echo op_iout_{$cond}_ua = $&iout_ua

    * Take the spectrum from the plot before the current one: a sweep leaves its integral plot current.
    noise v(iom, tia) vsup dec 20 1 100meg
    set intplot = $curplot
    setplot previous
    set specplot = $curplot
    echo noise plots $cond: spectrum $specplot and integral $intplot
    wrdata noise_{$cond}.dat {$specplot}.onoise_spectrum

    * List the devices into files, since signoff reads every "name = number" line of the log as a figure.
    * A single-frequency run makes its spectrum plot only, and leaves it current.
    noise v(iom, tia) vsup dec 1 10 10 1
    echo noise plot $cond at 10 Hz: $curplot
    print all > noise_devices_{$cond}_10hz.txt
    noise v(iom, tia) vsup dec 1 1k 1k 1
    echo noise plot $cond at 1 kHz: $curplot
    print all > noise_devices_{$cond}_1khz.txt
  end
end
* CPU time of the analyses, for the README's table of bench times (tools/bench_times.py)
rusage time
shell sh $ROOT/tools/ngspice_cpu.sh
.endc
.end
