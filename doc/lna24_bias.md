# lna24_bias: bias, enable and fast wake

lna24_bias biases the four HBTs of lna24 and switches them. With EN high it sets the collector
currents of the two gain stages (Q1 of stage 1 and Q3 of the current-reuse stage 2) and the base voltages
of the stacked devices (the cascode Q2 and the upper device Q4). With EN low it draws leakage only,
and every HBT base is held at VSS. The schematic is designs/lna24/xschem/lna24_bias.sch, the layout
designs/lna24/layout/lna24_bias.py (149.6 um x 127.0 um), which takes every size from the netlisted
schematic.

![lna24_bias schematic](lna24_bias_schematic.svg)

## Ports

| port | direction | use |
|---|---|---|
| EN | in | 0 V asleep, 2.5 V awake |
| VDD | supply | 2.5 V |
| VSS | supply | ground and substrate |
| VB1 | out | Q1's base, through RB1B (4 kohm, the sizing record's base feed) from the hold node H1 |
| VB2 | out | Q2's base, bypassed by C2 (1 pF) in the cell |
| VB3 | out | Q3's base, through RB3B (equal to RB1B) from the hold node H3 |
| VB4 | out | Q4's base, through RB4 (2 kohm) from VB2 |
| PX | out | stage 1's node X (T1's centre tap), precharged at wake and clamped to VB2 |
| PS | out | stage 2's node S (Q4's emitter), precharged at wake and clamped to VB2 |

The stage devices are planned as Q1 = Q3 = npn13G2l (Nx 4, le 2.5 um), Q2 as the sizing record gives it
(npn13G2l, Nx 3, le 1.5 um) and Q4 = npn13G2 (Nx 2), at the record's stage current of 1.2 mA each. The benches load the outputs with exactly these devices, stacked as in lna24 (Q1 under
Q2, Q3 under Q4, the upper collectors at VDD), with the planned coupling and bypass capacitors, stage 1's
centre-tap capacitor CX (947.5 fF) on node X and stage 2's Cs (5 pF) on node S.

## Design

### Reference

A delta-VBE core sets I0 = VT ln 8 / RP. QA is one npn13G2v and QB eight more in
parallel, drawn as one row of eight around QA; RP is rppd. The pmosHV mirror MP1/MP2 closes the loop,
whose gain is 1 / (1 + ln 8) = 0.32. The core current is proportional to absolute temperature, so the
transconductance of the stage devices (gm = Ic / VT) follows only rppd's spread, not the temperature.
npn13G2v is used in the core because QB's collector sits near 1.3 V, too close to the 1.4 V BVCEO of
npn13G2.

### Gain devices

MP3 feeds four times I0 into the reference QR, an npn13G2l of one emitter with
le 2.5 um, which is a quarter of Q1. The drop over RE in QR's emitter, 4 I0 RE = 4 ln 8 (RE / RP) VT, is
itself proportional to VT, so Q1 runs at k = exp(4 ln 8 RE / RP) times QR's current density at every
temperature. With RE / RP = 0.199 (766 ohm and 3.86 kohm), k = 5.2 and Ic1 = 4 k 4 I0 = 1.16 mA. The
reference then needs 56 uA where a plain area ratio would need 290 uA. The cost is that an error of I0
reaches Ic1 multiplied by 1 + ln k = 2.7.

RE, RB1B, RB3B and RX carry SIZED in the schematic and take their sizes from the sizing record, which
`hoopgain size` writes from its decisions on stage current and base feed (doc/lna24_s1.md). RE moves by
RP ln(I / 1.15 mA) / (4 ln 8) for a stage current I, so the record's 1.2 mA gives RE 785 ohm (w 2 um,
l 5.79 um). RB1B and RB3B are the base feed, 4 kohm (w 0.5 um, l 7.51 um), and RX keeps its ratio to
RB1A + RB1B at 114.2 kohm (l 36.39 um with 5 bends).

The follower MNF (nmosHV) is the beta helper. It buffers QR's collector D1 onto F, which drives
QR's base through RX and the bases of Q1 and Q3 through RB1A + RB1B and RB3A + RB3B. RX is about 20
times that sum because QR carries a twentieth of Q1's current, so both base currents drop the same
voltage and Ic1 does not move with beta (249 to 1007 over the corners). MC, an nmosHV with its gate
on VB2, is QR's cascode and holds QR's collector ER near 1.1 V, below BVCEO and close to Q1's 1.25 V. An
HBT cascode there (QC, npn13G2, base on a tap 0.2 V below VB2) had its base-collector junction forward
biased by 0.31 V at the fast corners, since D1 sits only one VGS above F, and it carried 11 to 42 uA at
VCE 1.40 to 1.82 V in the first nanoseconds of wake, while MP3 charged D1 ahead of QR. The MOS cascode has
neither junction, and D1 may rise to the supply during wake. Q3 is planned equal to Q1 and shares the
reference.

### Hold network

RB1A and CH1 (5 pF, one cmim of 57.7 um x 57.7 um) filter F before RB1B feeds
Q1's base, so the noise of the reference and of RB1A is shorted at 24 GHz and only RB1B is seen at the
base. RB1A x CH1 = 10 ns is the wake time constant. The same network serves Q3. Each cmim
is drawn as m units of w x l, so a hold capacitor above the kit's single-MIM limit (5,625 um2) is
built from units.

### Cascode bases

A string from VDD through the switch MPS, RT, RQ, the diode QD, RM and the switch MSB sets
VB2 = V(M) + VBE + I RQ. QD is an npn13G2 like Q2 at a lower density, and the string puts Q2's emitter,
and Q4's, at 1.25 V at tt, half the supply, so that neither device of a stack exceeds BVCEO. Asleep, MSB
opens the string's foot so that VB2 is discharged only through RDG and MDG (tau about 120 ns with the 2 pF
on VB2), and the weak MMD takes QD's emitter down with VQ so that QD is never reverse biased.

### Precharge of X and S

Asleep, node X (Q2's emitter and stage 1's centre tap with CX) and node S (Q4's emitter with Cs) have no
DC path and sit near 0 V. Left to the stage devices, Q2 and Q4 would charge them at the enable edge from
VCE of about 2.2 V, far above the 1.4 V BVCEO minimum and outside the model's valid range, and at under
10 uA the 1.1 pC of CX and 5.5 pC of Cs would take 110 ns and 550 ns. The followers MFX and MFS (nmosHV)
therefore charge X and S from VDD through the ports PX and PS before Q2 and Q4 conduct.

Their gate G is a replica of their own operating point. MPP switches on a divider RPT/RPB that sets
P = 1.15 to 1.19 V, and RG feeds the diode MR from G down to P, so that each follower stops where its own
source reaches P at MR's current density. P lies below the steady state of X and S (1.21 to 1.28 V), so
the followers draw only a few microamperes once the stages run (Ic2 within 0.4% of Ic1 at every corner),
and above 1.1 V, so that Q2 and Q4 start with VCE under 1.4 V. MK clamps G to one VGS above VB2 while VB2
rises, which keeps X and S from running ahead of VB2 and reverse biasing the base-emitter junctions of Q2
and Q4. Nothing in the network draws current asleep.

### Sleep entry

When EN falls, Q1 and Q3 turn off with their hold networks (about 10 ns), and VB2 must stay up until they
have, since Q2 and Q4 would otherwise carry the decaying currents while X and S fall. This is why VB2 is
released through RDG and the string's foot is opened. X and S are then discharged by the clamps MCX and
MCS, pmosHV devices whose gates sit on VB2 and whose wells are tied to their own sources, so that no
base-emitter junction of Q2 or Q4 is reverse biased by more than one pMOS threshold (0.6 to 0.9 V), under
the 1.0 V BVEBO minimum of the kit's process specification. Awake, both clamps are off with VB2 0.8 V above
their sources.

### Enable and start-up

MPI and MNI invert EN into ENB. Asleep, MPG pulls the mirror gate PG to
VDD, MPS and MPP open the string and the precharge divider, and nmosHV switches pull A, SU, NG, D1 and F
to VSS, and VB2 through RDG; through the resistors this holds VB1, VB3, VB4 and every HBT base at VSS. At the edge MS1 injects current into A
through MSS while SU is low. MS2 copies the core current into SU against the weak sink MS3, so SU
rises and MS1 lets go only once the mirror really conducts. A first start-up that sensed D1 instead
failed on the extracted netlist at tt, slow_hot and fast_hot: D1 charged through MP3 before the core
had latched, the kick stopped, and the core stayed off while .op showed it running.

### Stress rule

Every gate that EN or ENB drives and every device on a node that can exceed
1.32 V is sg13_hv. The two sg13_lv devices are the NMOS diode MN0 and the follower's sink MNS, whose
terminals stay at or below V(F) in both states.

## Current budget

The tt current is set from the worst corner factor and the mismatch spread, so that the whole
block stays under the 5 mA of the specification's idd row at fast_hot:

    Itt <= 5 mA / (f_fast_hot (1 + 3 sigma))

with f_fast_hot = 3.341 mA / 2.477 mA = 1.349 (signoff run, row bias_idd) and sigma = 15.1% of idd from
300 mismatch samples at tt (`signoff sim signoff/lna24.toml bias_op --schematic --corner tt --samples
300`, sigma 0.374 mA). That gives 2.55 mA. The first budget planned 1.6 mA for each stage, 3.5 mA with
the bias network, which would reach 6.9 mA, so the stage devices are set to 1.15 mA: 2.48 mA at tt
including the cell's 0.16 mA. The spread is large because the kit models HBT mismatch as a 10% area
sigma for each instance, whatever its size, so Q1's own area moves its current by 10% before the
reference adds anything. The distribution has a tail: the largest of the 300 samples draws 4.74 mA at tt
(sample 29, where the PTAT voltage across RP reads 72 mV instead of 55 mV); the next is 3.45 mA.

The mirror devices MP1 to MP4 and MS2 share one finger of 2 um x 2 um. With I0 at 7 uA the cell woke in
121 to 152 ns on the extracted netlist. Fingers 1 um long brought that to 77 to 117 ns, but the smaller
MP1/MP2 pair raised the tail to 5.10 mA over the same 300 samples. So the fingers went back to 2 um and
the core current was doubled to 14 uA, which charges the mirror gates as fast (81 to 117 ns).

## Wake

The S21 of lna24 follows the product of the transconductances of its three gain devices (Q1, Q3,
Q4), and each gm follows its collector current. If the currents settle together, S21 stays within
1 dB of its final value while each current lies within 10^(+-1/60) of its own final value, that is from
0.9624 to 1.0391 of it. The first budget's 12% of Ic for 1 dB is the same rule for one device. The wake
figure is the time from EN's edge to the last moment any of Q1 to Q4 lies outside that band, against the
steady-state current from .op with EN high in the same deck. A current still moving toward steady state
at the end of the 1 us run reads the run length as a lower bound. One that settled away from steady state
(more than 0.5 dB of S21 off and less than 0.2 dB of movement in the last 100 ns) or moves away from it
fails the bench.

By hand, H1 charges through RB1A with tau = 10 ns and needs ln(1 / 0.0376) = 3.3 tau to enter the band
from zero, after the reference and VB2 have started. The bench reads 82 to 119 ns on the extracted netlist.
Ten times CH1 gives tau = 100 ns and 535 to 863 ns, which is the planted fault hold_cap_x10.

## Results

Rows of signoff/lna24.toml with cell lna24_bias, from `signoff run signoff/lna24.toml` on signoff's Magic
extraction of the layout (SIGNOFF OPEN, with every lna24_bias row met; the rows with 10 samples from the same
run). The limits are derived from the specification's rows and from the safe area of the kit's process
specification, as the about texts of the rows state. A stage current ratio of 1.92 is 5 mA over the 2.57 mA
that the cell and its loads draw at tt, rounded down, and no looser than the 2.31 mA that the earlier 2.01 of
1.15 mA allowed.

| row | limit | tt | slow_hot | slow_cold | fast_hot | fast_cold | 10 samples at tt |
|---|---|---|---|---|---|---|---|
| bias_idd (mA) | at most 5 | 2.569 | 2.639 | 1.799 | 3.476 | 2.315 | 2.222 to 3.121 |
| bias_icell (mA) | at most 0.3 | 0.193 | 0.207 | 0.150 | 0.238 | 0.186 | 0.183 to 0.209 |
| bias_isleep (uA) | at most 1 | 0.000076 | 0.00011 | 0.000075 | 0.00028 | 0.000076 | 0.000076 |
| bias_lv_stress (V) | at most 1.32 | 0.805 | 0.785 | 0.859 | 0.752 | 0.848 | |
| bias_vce_margin (V) | at least 0 | 0.117 | 0.104 | 0.125 | 0.088 | 0.122 | |
| bias_vbc_max (V) | at most 0.1 | -0.305 | -0.233 | -0.228 | -0.379 | -0.351 | -0.323 to -0.283 |
| bias_ic_q1 (of 1.2 mA) | at most 1.92 | 0.995 | 1.022 | 0.690 | 1.360 | 0.891 | 0.832 to 1.112 |
| bias_ic_q3 (of 1.2 mA) | at most 1.92 | 0.990 | 1.017 | 0.687 | 1.345 | 0.888 | 0.861 to 1.437 |
| bias_wake (ns) | at most 200 | 96.7 | 99.8 | 120.8 | 82.1 | 90.9 | |
| bias_soa_wake (V) | at least 0 | 0.101 | 0.069 | 0.107 | 0.086 | 0.107 | |
| bias_veb_margin (V) | at least 0 | 0.191 | 0.216 | 0.131 | 0.248 | 0.191 | |

The planned loads are those of the sizing record for stage 1 (Q1 npn13G2L Nx 4 le 2.5 um, Q2 npn13G2L Nx 3
le 1.5 um, CX 947.5 fF) and of the architecture for stage 2; tests/size.test holds stage 1's to the record.
The loads are bare devices without Le or wiring, so they draw more at fast_hot than stage 1 as drawn: with 3
sigma of 15.1% the 3.476 mA reach 5.05 mA, while `size`'s budget with stage 1 as drawn reads 4.80 mA
(doc/lna24_s1.md).

Q2 and Q4 follow Q1 and Q3 within 0.4%, the difference being what the precharge followers still deliver. At
slow_cold the stage currents fall to 0.70 of plan, while their transconductance is 0.90 of the tt value
because VT falls with the temperature. The largest VBC at the operating point is QR's at every corner and
sample. The corner crossings are in doc/corner_crossings.md.

## Safe operation

The wake bench runs 1 us awake and 2 us asleep after EN falls and reads every HBT of the cell and the
four planned stage devices at every time point. bias_soa_wake is the least BVCEO minimum - VCE wherever a
device carries more than 10 uA, and bias_veb_margin the least BVEBO minimum - VEB at any time. On the
extracted netlist the least BVCEO margin falls during the wake at every corner: on Q1 at tt, fast_hot and
fast_cold (VCE 1.29 to 1.31 V, 38 to 64 ns after the edge) and on Q4 at the slow corners (VCE 1.29 to 1.33 V as its current passes 10 uA, 36 to 47 ns after
the edge). The least BVEBO margin is Q4's, 0.3 to 0.5 us into the sleep, when the clamp MCS holds S 0.76 to
0.87 V above VB2.

The largest VBC during the wake is 2.5 to 2.9 mV (QR, 0.5 ns after the edge). After EN falls, MDD
discharges D1 and MC takes QR's collector down with it while QR's base still follows F through RX, so
QR saturates with its base-collector junction forward biased by up to 0.65 V for a few nanoseconds,
at base currents of microamperes. This is no breakdown, and no row judges it. Before the repair, QC's
junction reached 0.68 to 0.88 V in the first 10 ns of every wake.

Hand checks, each run in CI:

| figure | hand | simulated | test |
|---|---|---|---|
| V(B), the PTAT voltage at 27 C | VT ln 8 = 53.75 mV | 55.3 mV | tests/bias_bench.test, op-ptat-hand (5%) |
| Ic1 at tt | 4 k 4 I0 = 1.190 mA from rppd's 260 ohm per square, contact heads left out | 1.159 mA | tests/bias_bench.test, op-q1-hand (10%) |
| band for 1 dB over three devices | 0.96235 to 1.03912 | same | tests/bias.test, band-three |
| wake of an exponential with tau 10 ns, from below | 3.279 tau = 32.79 ns | 32.79 ns | tests/bias.test, wake-rising |
| the same from above, overshoot 0.5 | 2.548 tau = 25.48 ns | 25.48 ns | tests/bias.test, wake-falling |
| lv_mos_v_max | largest of V(F), V(NG), V(F) - V(NG) | same within 1 uV | tests/bias_bench.test, op-lv-second-method |
| vbc_max_v | largest VBC of QR, the QB row and the loads, read from the rawfile | same within 1 uV | tests/bias_bench.test, op-vbc-second-method |
| soa_margin_v at tt, schematic netlist | ngspice's own vector arithmetic and meas on a fresh run: 1.4 V - VCE of Q2 and Q4 where Ic exceeds 10 uA | 0.0943 V both ways | tests/bias_bench.test, wake-soa-second-method (1 mV) |
