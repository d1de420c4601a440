# design intent of lna24, read by hoopgain size

intent frequency 24e9
intent band {23e9 25e9}
intent z0 50
intent vdd 2.5
intent temperature 27

# the stage current that lna24_bias sets (bias_loads.sp ic_plan)
intent stage_current 1.15e-3

# lna24_bias feeds Q1's base through RB1B and Q2's base from its string
intent base_feed 2000
intent cascode_base 2.1
intent cascode_feed 2000

# the tables and cards that sizing reads
intent table doc/step1_devices.tsv
intent cards models/spiral_cards.tsv
intent legal doc/legal_spirals.tsv

# stage 1; its wiring is the floor plan's: net, capacitance to ground, series resistance and the
# instance whose pin it feeds, as the own extraction of designs/lna24/layout/lna24_s1.py read them for
# the previous record (each net's coupling counted to ground)
stage stage1 {
    targets {s21_db 10 nf_db 2.5 s11_db_max -10 k_min 1 mu_min 1}
    input_variants {npn13G2 npn13G2L npn13G2V}
    cascode_variants {npn13G2 npn13G2L}
    coupling_reactance 7
    bypass_reactance 7
    cascode_base_resistor 1000
    output_coupling {30e-15 150e-15 10e-15}
    spiral_family {w 2 s 2.1}
    transformer_family {w 2 s 2.1}
    cascode_candidates 6
    wiring {
        {C2 10.56e-15 1.312 XQ2} {OUT 3.40e-15 0 -} {E1 13.40e-15 1.453 XQ1} {C1 12.33e-15 0.787 XT1}
        {XE 12.21e-15 0.980 XT1} {X 10.21e-15 0 -} {NI 13.53e-15 0.749 XLB} {VB1 24.31e-15 1.963 XLB}
        {B2 0 0.693 XCB}
    }
}
