* lna24_s1 at schematic level, 2.5 V: bias, S-parameters over 1-60 GHz, NF at 24 GHz
* runs in the folder that `make bench-s1` prepares (build/benches/s1/); bench parts are ideal, the cell is not;
* the DEVICE and MODEL tokens take an instance of the netlisted stage
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include spirals.lib
.include lna24_s1.spice
.include t1_ground.inc

* supply and bias: Q1's base takes a replica's VBE through a choke, the replica set by RREF; Q2's base is
* fed through RB2 so that CB bypasses it
.param vcc = 2.5
.param vb2 = 2.11
.param rref = 1.48k
.param rb2 = 2k
VCC vcc 0 {vcc}
RREF vcc ref {rref}
XQR ref ref 0 0 @DEVICE(XQ1)
LBT1 ref vb1 1u
VB2 vb2s 0 {vb2}
RB2 vb2s vb2 {rb2}
XDUT in out vb1 vb2 x vcc 0 lna24_s1

* a second copy of the bench for .noise, from a noiseless 50 ohm source into a noiseless 50 ohm load
RREFN vcc refn {rref}
XQRN refn refn 0 0 @DEVICE(XQ1)
LBTN1 refn vb1n 1u
RB2N vb2s vb2n {rb2}
XNOISE inn outn vb1n vb2n xn vcc 0 lna24_s1
VS vs 0 dc 0 ac 1
RS vs inn 50 noisy=0
RL outn 0 50 noisy=0

* ports; the stage carries its own coupling MIMs
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let ic1 = @q.xdut.xq1.q@MODEL(XQ1)[ic]
let ic2 = @q.xdut.xq2.q@MODEL(XQ2)[ic]
let vce1 = v(xdut.c1) - v(xdut.e1)
let vce2 = v(xdut.c2) - v(xdut.xe)
let vbc1 = @q.xdut.xq1.q@MODEL(XQ1)[vbc]
let vbc2 = @q.xdut.xq2.q@MODEL(XQ2)[vbc]
echo "ic1 = $&ic1"
echo "ic2 = $&ic2"
echo "vce1 = $&vce1"
echo "vce2 = $&vce2"
echo "vbc1 = $&vbc1"
echo "vbc2 = $&vbc2"

sp lin 1181 1e9 60e9
wrdata sp.dat s_1_1 s_2_1 s_1_2 s_2_2
destroy all

sp lin 3 23e9 25e9 1
let s21_db = db(s_2_1[1])
let nfmin_sp = NFmin[1]
let nf_sp = NF[1]
echo "s21_db_24g = $&s21_db"
echo "nf_sp_db = $&nf_sp"
echo "nfmin_sp_db = $&nfmin_sp"
destroy all

noise v(outn) vs lin 1 24e9 24e9
@NF(50)
echo "nf_db = $&nf_db"
.endc
.end
