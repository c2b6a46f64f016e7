receive shaper output after a step of the trim code, 5 MHz tone at IN
.include spice/tia.sp
.include spice/shaper.sp
.param before0=0 before1=0 before2=0 before3=0 before4=0
.param after0=1 after1=1 after2=1 after3=1 after4=1
.param iin=1u
.param tstep=1u

* every code pin steps at tstep with a 1 ns edge, through its source resistance
vdd vdd 0 {vdd}
vc4 c4s 0 pwl(0 {before4*vdd} {tstep} {before4*vdd} {tstep+1n} {after4*vdd})
vc3 c3s 0 pwl(0 {before3*vdd} {tstep} {before3*vdd} {tstep+1n} {after3*vdd})
vc2 c2s 0 pwl(0 {before2*vdd} {tstep} {before2*vdd} {tstep+1n} {after2*vdd})
vc1 c1s 0 pwl(0 {before1*vdd} {tstep} {before1*vdd} {tstep+1n} {after1*vdd})
vc0 c0s 0 pwl(0 {before0*vdd} {tstep} {before0*vdd} {tstep+1n} {after0*vdd})
rc4 c4s code4 1k
rc3 c3s code3 1k
rc2 c2s code2 1k
rc1 c1s code1 1k
rc0 c0s code0 1k

* element, tone from the operating point at the first code
iin 0 in dc 0 sin(0 {iin} 5meg)
cel in 0 5p
xdut in out code4 code3 code2 code1 code0 vdd 0 shaper
cadc out 0 2p

* trapezoidal at 8 ns, because gear at 8 ns bent the envelope after the step by up to 2% (run at tt)
* while this stays within 0.05% of gear at 4 ns in half the time
.option method=trap reltol=1e-4
.control
save v(out)
tran 8n 44u 0 8n
set wr_vecnames
set wr_singlescale
wrdata code_step.txt v(out)
.endc
.end
