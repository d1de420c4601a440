* lna24_s1 at schematic level, 2.5 V: bias, S-parameters over 1-60 GHz, NF at 24 GHz
* runs in the folder that `make bench-s1` prepares (build/benches/s1/); bench parts are ideal, the cell is not
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include spirals.lib
.include lna24_s1.spice
.include t1_ground.inc

* supply and bias: Q1 mirrors a reference set by RREF, Q2's base is fed through RB2 so that CB bypasses it
.param vcc = 2.5
.param vb2 = 2.11
.param rref = 1.02k
.param rb2 = 2k
VCC vcc 0 {vcc}
RREF vcc ref {rref}
XQR ref ref 0 0 npn13G2 Nx=2
LBT1 ref in 1u
VB2 vb2s 0 {vb2}
RB2 vb2s vb2 {rb2}
LBT2 vcc out 1u
XDUT in out vb2 0 lna24_s1

* a second copy of the bench for .noise, from a noiseless 50 ohm source into a noiseless 50 ohm load
RREFN vcc refn {rref}
XQRN refn refn 0 0 npn13G2 Nx=2
LBTN1 refn inn 1u
RB2N vb2s vb2n {rb2}
LBTN2 vcc outn 1u
XNOISE inn outn vb2n 0 lna24_s1
VS vs 0 dc 0 ac 1
RS vs sn 50 noisy=0
CBLKN1 sn inn 1u
CBLKN2 outn on 1u
RL on 0 50 noisy=0

* ports
CBLK1 p1 in 1u
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
CBLK2 out p2 1u
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
op
let ic1 = @q.xdut.xq1.qnpn13g2[ic]
let ic2 = @q.xdut.xq2.qnpn13g2[ic]
let vce1 = v(xdut.c1)
let vce2 = v(out) - v(xdut.x)
let vbc1 = @q.xdut.xq1.qnpn13g2[vbc]
let vbc2 = @q.xdut.xq2.qnpn13g2[vbc]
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

noise v(on) vs lin 1 24e9 24e9
@NF(50)
echo "nf_db = $&nf_db"
.endc
.end
