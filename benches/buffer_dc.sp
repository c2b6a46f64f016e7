buffer dc level and gain
vdd vdd 0 {vdd}
xref vdd 0 ref vref

* stand-in for the bias cell
inb 0 nb 10u
xnb nb nb 0 0 sg13_lv_nmos w=2u l=1u

* filter output node
vsig ref src dc 0 ac 1
rsrc src in 5k
cin in 0 10p

xbuf in out nb vdd 0 buffer
cload out 0 2p

.control
op
let out_dc_ratio = v(out)/v(vdd)
print out_dc_ratio

ac lin 1 5meg 5meg
let gain_db = db(vm(out)/vm(in))
print gain_db
.endc
.end
