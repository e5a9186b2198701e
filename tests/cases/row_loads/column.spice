* small column for the row-load tests, written for them
* one cell per row: a1 on w, a3 and a2 on f, and the reference cell's two gates on rwl
.subckt column w0 w1 w2 w3 w4 w5 w6 w7 w8 w9 w10 w11 w12 w13 w14 w15 f0 f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 rwl pre_b wden sae d q vdd vss
X0 q0b w0 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X1 n0 f0 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X2 bl f0 q0b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X3 q1b w1 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X4 n1 f1 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X5 bl f1 q1b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X6 q2b w2 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X7 n2 f2 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X8 bl f2 q2b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X9 q3b w3 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X10 n3 f3 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X11 bl f3 q3b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X12 q4b w4 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X13 n4 f4 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X14 bl f4 q4b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X15 q5b w5 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X16 n5 f5 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X17 bl f5 q5b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X18 q6b w6 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X19 n6 f6 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X20 bl f6 q6b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X21 q7b w7 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X22 n7 f7 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X23 bl f7 q7b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X24 q8b w8 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X25 n8 f8 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X26 bl f8 q8b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X27 q9b w9 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X28 n9 f9 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X29 bl f9 q9b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X30 q10b w10 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X31 n10 f10 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X32 bl f10 q10b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X33 q11b w11 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X34 n11 f11 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X35 bl f11 q11b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X36 q12b w12 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X37 n12 f12 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X38 bl f12 q12b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X39 q13b w13 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X40 n13 f13 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X41 bl f13 q13b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X42 q14b w14 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X43 n14 f14 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X44 bl f14 q14b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X45 q15b w15 bl vss sg13_lv_nmos ad=0.2p pd=1.35u as=0.12p ps=1.47u w=0.15u l=0.25u pre_layout=0
X46 n15 f15 vss vss sg13_lv_nmos ad=94.5f pd=0.97u as=0.2p ps=1.35u w=0.7u l=0.13u pre_layout=0
X47 bl f15 q15b vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.2u l=0.13u pre_layout=0
X48 rbl rwl na vss sg13_lv_nmos w=0.15u l=0.25u
X49 na rwl nb vss sg13_lv_nmos w=0.15u l=0.25u
C0 f0 w0 1.25e-15
C1 w0 vss 0.5f
C2 bl w0 0.25f
C3 f0 vdd 1.0e-15
C4 f1 w1 1.25e-15
C5 w1 vss 0.5f
C6 bl w1 0.25f
C7 f1 vdd 1.0e-15
C8 f2 w2 1.25e-15
C9 w2 vss 0.5f
C10 bl w2 0.25f
C11 f2 vdd 1.0e-15
C12 f3 w3 1.25e-15
C13 w3 vss 0.5f
C14 bl w3 0.25f
C15 f3 vdd 1.0e-15
C16 f4 w4 1.25e-15
C17 w4 vss 0.5f
C18 bl w4 0.25f
C19 f4 vdd 1.0e-15
C20 f5 w5 1.25e-15
C21 w5 vss 0.5f
C22 bl w5 0.25f
C23 f5 vdd 1.0e-15
C24 f6 w6 1.25e-15
C25 w6 vss 0.5f
C26 bl w6 0.25f
C27 f6 vdd 1.0e-15
C28 f7 w7 1.25e-15
C29 w7 vss 0.5f
C30 bl w7 0.25f
C31 f7 vdd 1.0e-15
C32 f8 w8 1.25e-15
C33 w8 vss 0.5f
C34 bl w8 0.25f
C35 f8 vdd 1.0e-15
C36 f9 w9 1.25e-15
C37 w9 vss 0.5f
C38 bl w9 0.25f
C39 f9 vdd 1.0e-15
C40 f10 w10 1.25e-15
C41 w10 vss 0.5f
C42 bl w10 0.25f
C43 f10 vdd 1.0e-15
C44 f11 w11 1.25e-15
C45 w11 vss 0.5f
C46 bl w11 0.25f
C47 f11 vdd 1.0e-15
C48 f12 w12 1.25e-15
C49 w12 vss 0.5f
C50 bl w12 0.25f
C51 f12 vdd 1.0e-15
C52 f13 w13 1.25e-15
C53 w13 vss 0.5f
C54 bl w13 0.25f
C55 f13 vdd 1.0e-15
C56 f14 w14 1.25e-15
C57 w14 vss 0.5f
C58 bl w14 0.25f
C59 f14 vdd 1.0e-15
C60 f15 w15 1.25e-15
C61 w15 vss 0.5f
C62 bl w15 0.25f
C63 f15 vdd 1.0e-15
C64 f0 rwl 0.125f
C65 rwl vss 1f
.ends
