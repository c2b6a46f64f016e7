stand-in code step: the gain at the tone follows the code weight through a pole of lagtau
* lagtau comes from the test's header
.param before0=0 before1=0 before2=0 before3=0 before4=0
.param after0=1 after1=1 after2=1 after3=1 after4=1
.param iin=1u
.param tstep=1u
.param weightbefore={before0 + 2*before1 + 4*before2 + 8*before3 + 16*before4}
.param weightafter={after0 + 2*after1 + 4*after2 + 8*after3 + 16*after4}
vweight weight 0 pwl(0 {weightbefore} {tstep} {weightbefore} {tstep+1n} {weightafter})
rlag weight lag 1k
clag lag 0 {lagtau/1k}
iin 0 in dc 0 sin(0 {iin} 5meg)
rin in 0 1k
* 1 kohm at code 0, twice that at code 31
bout out 0 v=0.6 + v(in)*(1 + v(lag)/31)
.control
save v(out)
tran 8n 44u 0 8n
set wr_vecnames
set wr_singlescale
wrdata code_step.txt v(out)
.endc
.end
