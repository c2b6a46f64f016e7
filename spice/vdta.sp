.subckt vdta P N ZP ZN XP XM VPT STD STX PL NB PB VDD VSS
+ wf=54u lf=0.5u ntf=25 nlf=25 wdf=2.7u rdf=0.5u ws=40u nts=15 wds=1u rds=0.6u wst=75u lst=1u nlx=15

* gmF stage: the drain of the N-side device is ZP, so I(ZP) = gmF (V(P) - V(N))
* tails and loads use the bias references' own finger widths (2u nmos, 8u pmos) to mirror exactly
xmfp ZN P sfp VSS sg13_lv_nmos w={wf} l={lf} ng={floor(wf/5u+0.5)}
xmfn ZP N sfn VSS sg13_lv_nmos w={wf} l={lf} ng={floor(wf/5u+0.5)}
xrdf sfp sfn VSS rppd w={wdf} l={rdf}
xmtfp sfp NB VSS VSS sg13_lv_nmos w={2u*ntf} l=1u ng={ntf}
xmtfn sfn NB VSS VSS sg13_lv_nmos w={2u*ntf} l=1u ng={ntf}
xmlzp ZP PB VDD VDD sg13_lv_pmos w={8u*nlf} l=1u ng={nlf}
xmlzn ZN PB VDD VDD sg13_lv_pmos w={8u*nlf} l=1u ng={nlf}

* gmS pair at fixed bias, ZP against VPT
* VPT sits below the x nodes so the pair drain and the x output both stay saturated
xmsa da ZP ssa VSS sg13_lv_nmos w={ws} l=0.5u ng={floor(ws/5u+0.5)}
xmsb db VPT ssb VSS sg13_lv_nmos w={ws} l=0.5u ng={floor(ws/5u+0.5)}
xrds ssa ssb VSS rppd w={wds} l={rds}
xmtsa ssa NB VSS VSS sg13_lv_nmos w={2u*nts} l=1u ng={nts}
xmtsb ssb NB VSS VSS sg13_lv_nmos w={2u*nts} l=1u ng={nts}

* steering quad, STX against STD: passes I_DAC / I_REF of each drain current to the x outputs
* the x device's output conductance times its signal current makes a second harmonic, so lst is
* longer than the pair's; the dac replica has the same length, so the split follows it
xmxa XM STX da VSS sg13_lv_nmos w={wst} l={lst} ng={floor(wst/5u+0.5)}
xmda VDD STD da VSS sg13_lv_nmos w={wst} l={lst} ng={floor(wst/5u+0.5)}
xmxb XP STX db VSS sg13_lv_nmos w={wst} l={lst} ng={floor(wst/5u+0.5)}
xmdb VDD STD db VSS sg13_lv_nmos w={wst} l={lst} ng={floor(wst/5u+0.5)}

* x loads, 8u fingers on the dac's steered replica line
xmlxp XP PL VDD VDD sg13_lv_pmos w={8u*nlx} l=1u ng={nlx}
xmlxm XM PL VDD VDD sg13_lv_pmos w={8u*nlx} l=1u ng={nlx}

.ends vdta
