* pll_steer
* sector in bits 5..3, weight in bits 2..0
.subckt pll_steer pd0_w0 pd0_w1 pd0_w2 pd0_w3 pd0_w4 pd0_w5 pd0_w6 pd0_w7 pd1_w0 pd1_w1 pd1_w2 pd1_w3 pd1_w4 pd1_w5 pd1_w6 pd1_w7 pd2_w0 pd2_w1 pd2_w2 pd2_w3 pd2_w4 pd2_w5 pd2_w6 pd2_w7 pd3_w0 pd3_w1 pd3_w2 pd3_w3 pd3_w4 pd3_w5 pd3_w6 pd3_w7 pd0_sign pd1_sign pd2_sign pd3_sign vdd vss steer=0
.param sector={floor(steer/8)} weight={steer-8*floor(steer/8)}
.param va={sector} vb={sector+1-8*floor((sector+1)/8)}
.param pda={va-4*floor(va/4)} pdb={vb-4*floor(vb/4)}
.param na={8-weight} nb={weight}
.param units0={(pda==0 ? na : 0)+(pdb==0 ? nb : 0)}
.param sign0={(pda==0 && na>0) ? (va>=4 ? 1 : 0) : ((pdb==0 && nb>0) ? (vb>=4 ? 1 : 0) : 0)}
.param units1={(pda==1 ? na : 0)+(pdb==1 ? nb : 0)}
.param sign1={(pda==1 && na>0) ? (va>=4 ? 1 : 0) : ((pdb==1 && nb>0) ? (vb>=4 ? 1 : 0) : 0)}
.param units2={(pda==2 ? na : 0)+(pdb==2 ? nb : 0)}
.param sign2={(pda==2 && na>0) ? (va>=4 ? 1 : 0) : ((pdb==2 && nb>0) ? (vb>=4 ? 1 : 0) : 0)}
.param units3={(pda==3 ? na : 0)+(pdb==3 ? nb : 0)}
.param sign3={(pda==3 && na>0) ? (va>=4 ? 1 : 0) : ((pdb==3 && nb>0) ? (vb>=4 ? 1 : 0) : 0)}
ew0_0 pd0_w0 vss vdd vss {units0>0 ? 1 : 0}
ew0_1 pd0_w1 vss vdd vss {units0>1 ? 1 : 0}
ew0_2 pd0_w2 vss vdd vss {units0>2 ? 1 : 0}
ew0_3 pd0_w3 vss vdd vss {units0>3 ? 1 : 0}
ew0_4 pd0_w4 vss vdd vss {units0>4 ? 1 : 0}
ew0_5 pd0_w5 vss vdd vss {units0>5 ? 1 : 0}
ew0_6 pd0_w6 vss vdd vss {units0>6 ? 1 : 0}
ew0_7 pd0_w7 vss vdd vss {units0>7 ? 1 : 0}
ew1_0 pd1_w0 vss vdd vss {units1>0 ? 1 : 0}
ew1_1 pd1_w1 vss vdd vss {units1>1 ? 1 : 0}
ew1_2 pd1_w2 vss vdd vss {units1>2 ? 1 : 0}
ew1_3 pd1_w3 vss vdd vss {units1>3 ? 1 : 0}
ew1_4 pd1_w4 vss vdd vss {units1>4 ? 1 : 0}
ew1_5 pd1_w5 vss vdd vss {units1>5 ? 1 : 0}
ew1_6 pd1_w6 vss vdd vss {units1>6 ? 1 : 0}
ew1_7 pd1_w7 vss vdd vss {units1>7 ? 1 : 0}
ew2_0 pd2_w0 vss vdd vss {units2>0 ? 1 : 0}
ew2_1 pd2_w1 vss vdd vss {units2>1 ? 1 : 0}
ew2_2 pd2_w2 vss vdd vss {units2>2 ? 1 : 0}
ew2_3 pd2_w3 vss vdd vss {units2>3 ? 1 : 0}
ew2_4 pd2_w4 vss vdd vss {units2>4 ? 1 : 0}
ew2_5 pd2_w5 vss vdd vss {units2>5 ? 1 : 0}
ew2_6 pd2_w6 vss vdd vss {units2>6 ? 1 : 0}
ew2_7 pd2_w7 vss vdd vss {units2>7 ? 1 : 0}
ew3_0 pd3_w0 vss vdd vss {units3>0 ? 1 : 0}
ew3_1 pd3_w1 vss vdd vss {units3>1 ? 1 : 0}
ew3_2 pd3_w2 vss vdd vss {units3>2 ? 1 : 0}
ew3_3 pd3_w3 vss vdd vss {units3>3 ? 1 : 0}
ew3_4 pd3_w4 vss vdd vss {units3>4 ? 1 : 0}
ew3_5 pd3_w5 vss vdd vss {units3>5 ? 1 : 0}
ew3_6 pd3_w6 vss vdd vss {units3>6 ? 1 : 0}
ew3_7 pd3_w7 vss vdd vss {units3>7 ? 1 : 0}
es0 pd0_sign vss vdd vss {sign0}
es1 pd1_sign vss vdd vss {sign1}
es2 pd2_sign vss vdd vss {sign2}
es3 pd3_sign vss vdd vss {sign3}
.ends pll_steer
