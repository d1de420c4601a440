# design intent of lna24, read by hoopgain size

intent frequency 24e9
intent band {23e9 25e9}
intent z0 50
intent vdd 2.5

# every decision is judged at the worst of the corners; the searches run at the screen corners, the
# last input match at both ends of the process, and the record must show that these bound the
# stage's rows (screen_bounds)
intent corners {tt slow_hot slow_cold fast_hot fast_cold}
intent screen {slow_hot}
intent match_screen {slow_hot fast_cold}
intent jobs 2

# the stage current that lna24_bias's drawn reference gives, and the supply budget of the idd row:
# the bias cell and both stages at fast_hot with 3 sigma of mismatch, sigma 15.1% of idd over 300
# samples (doc/lna24_bias.md). Stage 2 shares stage 1's reference; its Q3, drawn without emitter
# degeneration in bias_loads.sp, draws 1.22 times stage 1's current at fast_hot, which the share holds
intent stage_current 1.15e-3
intent budget {supply 5e-3 sigma 0.151 stage2_share 1.22 corner fast_hot}
intent currents {1.05e-3 1.15e-3 1.2e-3 1.25e-3 1.3e-3}
intent feeds {2000 3000 4000}

# lna24_bias as drawn, each rppd as {w l bends} in um: RE against RP sets Q1's density ratio, RB1B and
# RB3B are the base feeds behind the fixed RB1A and RB3A, RX is the beta helper's matched resistor
intent bias {re {2 5.64 0} rp {0.5 7.23 0} feed_fixed {0.5 3.85 0} feed {0.5 3.85 0} helper {0.5 25 5}}

# the tables and cards that sizing reads
intent table doc/step1_devices.tsv
intent cards models/spiral_cards.tsv
intent legal doc/legal_spirals.tsv

# stage 1: its schematic, the bias cell's, the stage bench's body and the wire table of its layout
stage stage1 {
    schematic designs/lna24/xschem/lna24_s1.sch
    bias_schematic designs/lna24/xschem/lna24_bias.sch
    bench designs/lna24/benches/s1_stage.sp
    wiring designs/lna24/wiring/lna24_s1.tsv
    targets {s21_db 10 nf_db 2.5 s11_db_max -10 k_min 1 mu_min 1}
    s11_margin 1
    zx_window {19.2 28.8}
    zx_margin 0
    input_variants {npn13G2 npn13G2L npn13G2V}
    cascode_variants {npn13G2 npn13G2L}
    coupling_reactance 7
    bypass_reactance 7
    cascode_base_resistor 1000
    output_coupling {30e-15 150e-15 20e-15}
    spiral_family {w 2 s 2.1}
    degeneration_family {s 2.1 nr_r 1}
    transformer_family {w 2 s 2.1}
    cascode_candidates 3
}
