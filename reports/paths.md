# Timed paths

Run: flight flow ce32460bb7c7 commit 6e6d6eeed33f

OpenSTA times each path with tcl/time_paths.tcl on the written Liberty, with an input transition of 0.1 ns and a load of 0.01 pF on every output, and ngspice simulates the same netlist with the kit's subcircuits at the same point. The error is OpenSTA's delay against ngspice's, and the bound is 10%.

Each simulated adder path is also timed under its own vector: set_case_analysis sets every other primary input, and tcl/time_paths.tcl disables every arc that OpenSTA then lists as disabled by a constant: each arc whose `when` is false, the default arc of each pin whose side inputs are constant, and the arcs of constant inputs. OpenSTA's default timing takes the largest arc over the side states at such a pin, while the simulation holds one vector, so the first error holds that spread and the second does not. Both are held to the bound.

| point | paths | worst error | worst path | worst adder error under its vector | that path |
|---|---|---|---|---|---|
| flight_1p00V_m55C | 49 | +5.00% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +1.67% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| flight_1p00V_125C | 49 | +6.95% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +3.43% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| flight_1p20V_m55C | 49 | +6.72% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +2.59% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| flight_1p20V_125C | 49 | +7.98% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +4.01% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_1p15V_35C | 49 | +6.98% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +2.80% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_0p95V_m30C | 49 | +4.72% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +1.31% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| verify_1p55V_110C | 49 | +9.64% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v | +4.83% | adder4 a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |

## flight_1p00V_m55C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 200 adder rows, which hold 69 distinct paths (pins and edges). In falling delay order, the first 5 distinct true paths and the false ones before them take 32 rows, 22 of which repeat an earlier path through another arc of a cell. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.08894 ns.

| adder path | start | end | OpenSTA rows | OpenSTA (ns) | arrivals of its repeats (ns) | under the vector (ns) | ngspice (ns) | error | error under the vector |
|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] v | s[3] v | 4 | 1.08816 | 1.08816, 1.05382, 1.05382 | 1.05366 | 1.03636 | +5.00% | +1.67% |
| 2 | a[0] v | cout v | 2 | 1.08393 | 1.04958 | 1.04943 | 1.04322 | +3.90% | +0.60% |
| 3 | a[0] v | s[3] ^ | 4 | 1.07324 | 1.06400, 1.03889, 1.02965 | 1.02950 | 1.03040 | +4.16% | -0.09% |
| 4 | b[0] v | s[3] v | 4 | 1.04274 | 1.04274, 1.04274, 1.04274 | 1.04274 | 1.03342 | +0.90% | +0.90% |
| 5 | b[0] v | cout v | 2 | 1.03851 | 1.03851 | 1.03851 | 1.04028 | -0.17% | -0.17% |

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.32628 | not timed (sides tied) | 0.32855 | -0.69% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.32624 | not timed (sides tied) | 0.33026 | -1.22% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.58176 | not timed (sides tied) | 0.57905 | +0.47% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.59502 | not timed (sides tied) | 0.59256 | +0.42% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.63639 | not timed (sides tied) | 0.64514 | -1.36% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.65157 | not timed (sides tied) | 0.64555 | +0.93% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.90668 | not timed (sides tied) | 0.90774 | -0.12% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.92953 | not timed (sides tied) | 0.90688 | +2.50% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.95563 | not timed (sides tied) | 0.96451 | -0.92% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.97810 | not timed (sides tied) | 0.94734 | +3.25% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.81936 | not timed (sides tied) | 0.80250 | +2.10% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.84131 | not timed (sides tied) | 0.82394 | +2.11% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.89771 | not timed (sides tied) | 0.92421 | -2.87% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.88919 | not timed (sides tied) | 0.89761 | -0.94% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.98895 | not timed (sides tied) | 1.02440 | -3.46% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.98529 | not timed (sides tied) | 0.98479 | +0.05% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.53179 | not timed (sides tied) | 0.53529 | -0.65% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.52185 | not timed (sides tied) | 0.53076 | -1.68% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.64592 | not timed (sides tied) | 0.64047 | +0.85% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.62753 | not timed (sides tied) | 0.62977 | -0.36% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.72125 | not timed (sides tied) | 0.73311 | -1.62% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.70487 | not timed (sides tied) | 0.71312 | -1.16% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.22095 | not timed (sides tied) | 1.26118 | -3.19% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.22498 | not timed (sides tied) | 1.22202 | +0.24% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.30953 | not timed (sides tied) | 1.33268 | -1.74% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.40215 | not timed (sides tied) | 1.42796 | -1.81% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.10614 | not timed (sides tied) | 1.11200 | -0.53% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.11129 | not timed (sides tied) | 1.09627 | +1.37% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.20597 | not timed (sides tied) | 1.21482 | -0.73% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.36747 | not timed (sides tied) | 1.41313 | -3.23% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.22125 | not timed (sides tied) | 1.21921 | +0.17% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.49065 | not timed (sides tied) | 1.45560 | +2.41% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.21475 | not timed (sides tied) | 1.19984 | +1.24% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.50997 | not timed (sides tied) | 1.47556 | +2.33% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.21599 | not timed (sides tied) | 1.21427 | +0.14% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.49032 | not timed (sides tied) | 1.45528 | +2.41% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.21556 | not timed (sides tied) | 1.20059 | +1.25% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.51283 | not timed (sides tied) | 1.47822 | +2.34% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.40802 | not timed (sides tied) | 1.41725 | -0.65% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.68600 | not timed (sides tied) | 1.66699 | +1.14% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.92002 | not timed (sides tied) | 1.91907 | +0.05% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.91900 | not timed (sides tied) | 1.88785 | +1.65% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.65529 | not timed (sides tied) | 0.68006 | -3.64% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.73616 | not timed (sides tied) | 0.74320 | -0.95% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.08816 | 1.05366 | 1.03636 | +5.00% | +1.67% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.08393 | 1.04943 | 1.04322 | +3.90% | +0.60% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.07324 | 1.02950 | 1.03040 | +4.16% | -0.09% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.04274 | 1.04274 | 1.03342 | +0.90% | +0.90% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.03851 | 1.03851 | 1.04028 | -0.17% | -0.17% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | OpenSTA rows | enumeration | path |
|---|---|---|---|
| 1.08629 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.08205 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 1.07137 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| 1.04274 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.03851 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

## flight_1p00V_125C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 200 adder rows, which hold 69 distinct paths (pins and edges). In falling delay order, the first 5 distinct true paths and the false ones before them take 32 rows, 22 of which repeat an earlier path through another arc of a cell. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.01418 ns.

| adder path | start | end | OpenSTA rows | OpenSTA (ns) | arrivals of its repeats (ns) | under the vector (ns) | ngspice (ns) | error | error under the vector |
|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] v | s[3] v | 4 | 1.01417 | 1.01417, 0.98108, 0.98108 | 0.98078 | 0.94828 | +6.95% | +3.43% |
| 2 | a[0] v | cout v | 2 | 1.00982 | 0.97674 | 0.97644 | 0.95157 | +6.12% | +2.61% |
| 3 | a[0] v | s[3] ^ | 4 | 0.99757 | 0.99465, 0.96448, 0.96157 | 0.96127 | 0.94550 | +5.51% | +1.67% |
| 4 | b[0] v | s[3] v | 4 | 0.97201 | 0.97201, 0.97201, 0.97201 | 0.97196 | 0.94694 | +2.65% | +2.64% |
| 5 | b[0] v | cout v | 2 | 0.96766 | 0.96766 | 0.96762 | 0.95024 | +1.83% | +1.83% |

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.30388 | not timed (sides tied) | 0.30020 | +1.23% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.30415 | not timed (sides tied) | 0.30153 | +0.87% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.54077 | not timed (sides tied) | 0.53307 | +1.44% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.55274 | not timed (sides tied) | 0.54495 | +1.43% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.59668 | not timed (sides tied) | 0.59901 | -0.39% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.61327 | not timed (sides tied) | 0.60813 | +0.85% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.84253 | not timed (sides tied) | 0.83568 | +0.82% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.86790 | not timed (sides tied) | 0.84960 | +2.15% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.89058 | not timed (sides tied) | 0.89090 | -0.04% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.91684 | not timed (sides tied) | 0.89661 | +2.26% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.75227 | not timed (sides tied) | 0.73077 | +2.94% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.77491 | not timed (sides tied) | 0.75209 | +3.03% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.85124 | not timed (sides tied) | 0.86232 | -1.29% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.84034 | not timed (sides tied) | 0.84848 | -0.96% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.94317 | not timed (sides tied) | 0.96064 | -1.82% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.93766 | not timed (sides tied) | 0.94515 | -0.79% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.49994 | not timed (sides tied) | 0.49264 | +1.48% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.48998 | not timed (sides tied) | 0.48673 | +0.67% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.60270 | not timed (sides tied) | 0.58443 | +3.13% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.58369 | not timed (sides tied) | 0.57143 | +2.15% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.68518 | not timed (sides tied) | 0.68187 | +0.49% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.66767 | not timed (sides tied) | 0.66332 | +0.66% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.14453 | not timed (sides tied) | 1.16935 | -2.12% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.14643 | not timed (sides tied) | 1.15800 | -1.00% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.21387 | not timed (sides tied) | 1.22440 | -0.86% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.31380 | not timed (sides tied) | 1.33060 | -1.26% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.01639 | not timed (sides tied) | 1.02166 | -0.52% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.02004 | not timed (sides tied) | 1.01940 | +0.06% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.11257 | not timed (sides tied) | 1.11376 | -0.11% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.28191 | not timed (sides tied) | 1.31340 | -2.40% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.14578 | not timed (sides tied) | 1.13443 | +1.00% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.35462 | not timed (sides tied) | 1.32470 | +2.26% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.11112 | not timed (sides tied) | 1.09079 | +1.86% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.39225 | not timed (sides tied) | 1.35582 | +2.69% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.14216 | not timed (sides tied) | 1.13101 | +0.99% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.35422 | not timed (sides tied) | 1.32429 | +2.26% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.11192 | not timed (sides tied) | 1.09156 | +1.87% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.39430 | not timed (sides tied) | 1.35781 | +2.69% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.32434 | not timed (sides tied) | 1.31973 | +0.35% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.57806 | not timed (sides tied) | 1.55914 | +1.21% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.80592 | not timed (sides tied) | 1.78417 | +1.22% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.80473 | not timed (sides tied) | 1.77585 | +1.63% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.60293 | not timed (sides tied) | 0.62100 | -2.91% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.67106 | not timed (sides tied) | 0.67570 | -0.69% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.01417 | 0.98078 | 0.94828 | +6.95% | +3.43% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.00982 | 0.97644 | 0.95157 | +6.12% | +2.61% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.99757 | 0.96127 | 0.94550 | +5.51% | +1.67% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.97201 | 0.97196 | 0.94694 | +2.65% | +2.64% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.96766 | 0.96762 | 0.95024 | +1.83% | +1.83% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | OpenSTA rows | enumeration | path |
|---|---|---|---|
| 1.01157 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.00723 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.99498 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| 0.97201 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.96766 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

## flight_1p20V_m55C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 200 adder rows, which hold 68 distinct paths (pins and edges). In falling delay order, the first 5 distinct true paths and the false ones before them take 32 rows, 22 of which repeat an earlier path through another arc of a cell. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.67166 ns.

| adder path | start | end | OpenSTA rows | OpenSTA (ns) | arrivals of its repeats (ns) | under the vector (ns) | ngspice (ns) | error | error under the vector |
|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] v | s[3] v | 4 | 0.67115 | 0.67115, 0.64746, 0.64746 | 0.64517 | 0.62889 | +6.72% | +2.59% |
| 2 | a[0] v | cout v | 2 | 0.66726 | 0.64357 | 0.64127 | 0.63118 | +5.72% | +1.60% |
| 3 | a[0] v | s[3] ^ | 4 | 0.66241 | 0.66157, 0.63872, 0.63788 | 0.63559 | 0.63003 | +5.14% | +0.88% |
| 4 | b[0] v | s[3] v | 4 | 0.64362 | 0.64362, 0.64362, 0.64362 | 0.64159 | 0.63015 | +2.14% | +1.82% |
| 5 | b[0] v | cout v | 2 | 0.63973 | 0.63973 | 0.63770 | 0.63245 | +1.15% | +0.83% |

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.21783 | not timed (sides tied) | 0.21451 | +1.55% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.21722 | not timed (sides tied) | 0.21533 | +0.88% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.36909 | not timed (sides tied) | 0.36166 | +2.05% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.37411 | not timed (sides tied) | 0.36787 | +1.70% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.40354 | not timed (sides tied) | 0.40354 | -0.00% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.41454 | not timed (sides tied) | 0.40603 | +2.10% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.55247 | not timed (sides tied) | 0.54939 | +0.56% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.56913 | not timed (sides tied) | 0.55303 | +2.91% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.58350 | not timed (sides tied) | 0.58479 | -0.22% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.60234 | not timed (sides tied) | 0.58135 | +3.61% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.49671 | not timed (sides tied) | 0.48360 | +2.71% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.50951 | not timed (sides tied) | 0.49626 | +2.67% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.57103 | not timed (sides tied) | 0.58077 | -1.68% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.56135 | not timed (sides tied) | 0.56184 | -0.09% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.62922 | not timed (sides tied) | 0.64397 | -2.29% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.62500 | not timed (sides tied) | 0.61993 | +0.82% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.35092 | not timed (sides tied) | 0.34369 | +2.10% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.34451 | not timed (sides tied) | 0.34029 | +1.24% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.42162 | not timed (sides tied) | 0.40747 | +3.47% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.40984 | not timed (sides tied) | 0.39944 | +2.60% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.47596 | not timed (sides tied) | 0.47187 | +0.87% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.46492 | not timed (sides tied) | 0.45836 | +1.43% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.76902 | not timed (sides tied) | 0.78636 | -2.21% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.77112 | not timed (sides tied) | 0.76462 | +0.85% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.80345 | not timed (sides tied) | 0.81398 | -1.29% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.87073 | not timed (sides tied) | 0.88028 | -1.08% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.69235 | not timed (sides tied) | 0.69190 | +0.06% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.69687 | not timed (sides tied) | 0.68427 | +1.84% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.74207 | not timed (sides tied) | 0.74261 | -0.07% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.84015 | not timed (sides tied) | 0.86280 | -2.62% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.74865 | not timed (sides tied) | 0.74464 | +0.54% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.92702 | not timed (sides tied) | 0.90051 | +2.94% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.73623 | not timed (sides tied) | 0.72496 | +1.56% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.95409 | not timed (sides tied) | 0.92903 | +2.70% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.74624 | not timed (sides tied) | 0.74237 | +0.52% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.92680 | not timed (sides tied) | 0.90031 | +2.94% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.73722 | not timed (sides tied) | 0.72548 | +1.62% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.95515 | not timed (sides tied) | 0.93018 | +2.68% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.86460 | not timed (sides tied) | 0.86661 | -0.23% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.06741 | not timed (sides tied) | 1.04998 | +1.66% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.20326 | not timed (sides tied) | 1.19407 | +0.77% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.20226 | not timed (sides tied) | 1.17714 | +2.13% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.41647 | not timed (sides tied) | 0.42988 | -3.12% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.47446 | not timed (sides tied) | 0.47725 | -0.58% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.67115 | 0.64517 | 0.62889 | +6.72% | +2.59% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.66726 | 0.64127 | 0.63118 | +5.72% | +1.60% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.66241 | 0.63559 | 0.63003 | +5.14% | +0.88% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.64362 | 0.64159 | 0.63015 | +2.14% | +1.82% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.63973 | 0.63770 | 0.63245 | +1.15% | +0.83% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | OpenSTA rows | enumeration | path |
|---|---|---|---|
| 0.66961 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.66572 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.66087 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| 0.64362 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.63973 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

## flight_1p20V_125C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 200 adder rows, which hold 68 distinct paths (pins and edges). In falling delay order, the first 5 distinct true paths and the false ones before them take 32 rows, 22 of which repeat an earlier path through another arc of a cell. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.70603 ns.

| adder path | start | end | OpenSTA rows | OpenSTA (ns) | arrivals of its repeats (ns) | under the vector (ns) | ngspice (ns) | error | error under the vector |
|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] v | s[3] v | 4 | 0.70601 | 0.70601, 0.68073, 0.68073 | 0.68002 | 0.65383 | +7.98% | +4.01% |
| 2 | a[0] v | cout v | 2 | 0.70150 | 0.67622 | 0.67551 | 0.65458 | +7.17% | +3.20% |
| 3 | a[0] v | s[3] ^ | 4 | 0.69576 | 0.69521, 0.67048, 0.66993 | 0.66922 | 0.65463 | +6.28% | +2.23% |
| 4 | b[0] v | s[3] v | 4 | 0.67736 | 0.67736, 0.67736, 0.67736 | 0.67704 | 0.65550 | +3.33% | +3.29% |
| 5 | b[0] v | cout v | 2 | 0.67285 | 0.67285 | 0.67253 | 0.65625 | +2.53% | +2.48% |

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.22248 | not timed (sides tied) | 0.21595 | +3.02% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.22297 | not timed (sides tied) | 0.21736 | +2.58% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.38617 | not timed (sides tied) | 0.37504 | +2.97% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.39167 | not timed (sides tied) | 0.38126 | +2.73% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.42305 | not timed (sides tied) | 0.41922 | +0.91% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.43592 | not timed (sides tied) | 0.42766 | +1.93% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.58252 | not timed (sides tied) | 0.57276 | +1.70% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.60161 | not timed (sides tied) | 0.58497 | +2.85% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.61499 | not timed (sides tied) | 0.61042 | +0.75% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.63752 | not timed (sides tied) | 0.61953 | +2.90% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.52101 | not timed (sides tied) | 0.50254 | +3.67% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.53434 | not timed (sides tied) | 0.51566 | +3.62% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.60574 | not timed (sides tied) | 0.60650 | -0.13% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.59391 | not timed (sides tied) | 0.59292 | +0.17% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.66759 | not timed (sides tied) | 0.67308 | -0.82% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.66240 | not timed (sides tied) | 0.66077 | +0.25% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.36332 | not timed (sides tied) | 0.35097 | +3.52% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.35810 | not timed (sides tied) | 0.34804 | +2.89% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.43493 | not timed (sides tied) | 0.41392 | +5.08% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.42386 | not timed (sides tied) | 0.40592 | +4.42% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.49775 | not timed (sides tied) | 0.48807 | +1.98% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.48748 | not timed (sides tied) | 0.47594 | +2.42% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.80482 | not timed (sides tied) | 0.81497 | -1.25% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.80559 | not timed (sides tied) | 0.80633 | -0.09% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.84097 | not timed (sides tied) | 0.84500 | -0.48% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.92356 | not timed (sides tied) | 0.92946 | -0.63% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.71383 | not timed (sides tied) | 0.71258 | +0.18% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.71852 | not timed (sides tied) | 0.71257 | +0.83% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.77860 | not timed (sides tied) | 0.77282 | +0.75% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.89190 | not timed (sides tied) | 0.90993 | -1.98% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.79824 | not timed (sides tied) | 0.78735 | +1.38% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.95081 | not timed (sides tied) | 0.92264 | +3.05% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.77066 | not timed (sides tied) | 0.75358 | +2.27% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.98703 | not timed (sides tied) | 0.95777 | +3.05% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.79648 | not timed (sides tied) | 0.78565 | +1.38% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.95047 | not timed (sides tied) | 0.92234 | +3.05% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.77170 | not timed (sides tied) | 0.75413 | +2.33% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.98802 | not timed (sides tied) | 0.95874 | +3.05% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.91767 | not timed (sides tied) | 0.91150 | +0.68% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.11235 | not timed (sides tied) | 1.09626 | +1.47% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.26925 | not timed (sides tied) | 1.24858 | +1.66% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.26865 | not timed (sides tied) | 1.24335 | +2.04% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.43277 | not timed (sides tied) | 0.44360 | -2.44% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.48183 | not timed (sides tied) | 0.48342 | -0.33% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.70601 | 0.68002 | 0.65383 | +7.98% | +4.01% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.70150 | 0.67551 | 0.65458 | +7.17% | +3.20% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.69576 | 0.66922 | 0.65463 | +6.28% | +2.23% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.67736 | 0.67704 | 0.65550 | +3.33% | +3.29% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.67285 | 0.67253 | 0.65625 | +2.53% | +2.48% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | OpenSTA rows | enumeration | path |
|---|---|---|---|
| 0.70325 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.69874 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.69300 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| 0.67736 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.67285 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

## verify_1p15V_35C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 200 adder rows, which hold 67 distinct paths (pins and edges). In falling delay order, the first 5 distinct true paths and the false ones before them take 32 rows, 22 of which repeat an earlier path through another arc of a cell. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.74193 ns.

| adder path | start | end | OpenSTA rows | OpenSTA (ns) | arrivals of its repeats (ns) | under the vector (ns) | ngspice (ns) | error | error under the vector |
|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] v | s[3] v | 4 | 0.74192 | 0.74192, 0.71415, 0.71415 | 0.71294 | 0.69352 | +6.98% | +2.80% |
| 2 | a[0] v | cout v | 2 | 0.73724 | 0.70947 | 0.70825 | 0.69518 | +6.05% | +1.88% |
| 3 | a[0] v | s[3] ^ | 4 | 0.73460 | 0.73448, 0.70683, 0.70671 | 0.70550 | 0.69802 | +5.24% | +1.07% |
| 4 | b[0] v | s[3] v | 4 | 0.70964 | 0.70964, 0.70964, 0.70964 | 0.70883 | 0.69482 | +2.13% | +2.02% |
| 5 | b[0] v | cout v | 2 | 0.70495 | 0.70495 | 0.70414 | 0.69648 | +1.22% | +1.10% |

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.23734 | not timed (sides tied) | 0.23264 | +2.02% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.23848 | not timed (sides tied) | 0.23470 | +1.61% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.40506 | not timed (sides tied) | 0.39785 | +1.81% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.41133 | not timed (sides tied) | 0.40494 | +1.58% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.44525 | not timed (sides tied) | 0.44544 | -0.04% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.45768 | not timed (sides tied) | 0.44988 | +1.73% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.61027 | not timed (sides tied) | 0.60768 | +0.43% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.62880 | not timed (sides tied) | 0.61389 | +2.43% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.64571 | not timed (sides tied) | 0.64778 | -0.32% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.66638 | not timed (sides tied) | 0.64711 | +2.98% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.54686 | not timed (sides tied) | 0.53320 | +2.56% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.56138 | not timed (sides tied) | 0.54703 | +2.62% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.63702 | not timed (sides tied) | 0.64671 | -1.50% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.62550 | not timed (sides tied) | 0.62781 | -0.37% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.70472 | not timed (sides tied) | 0.71885 | -1.97% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.69918 | not timed (sides tied) | 0.69640 | +0.40% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.38813 | not timed (sides tied) | 0.37859 | +2.52% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.38145 | not timed (sides tied) | 0.37445 | +1.87% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.46789 | not timed (sides tied) | 0.44965 | +4.06% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.45423 | not timed (sides tied) | 0.43970 | +3.31% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.53161 | not timed (sides tied) | 0.52468 | +1.32% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.51857 | not timed (sides tied) | 0.50921 | +1.84% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.85797 | not timed (sides tied) | 0.87549 | -2.00% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.85985 | not timed (sides tied) | 0.85666 | +0.37% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.89221 | not timed (sides tied) | 0.90139 | -1.02% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.96721 | not timed (sides tied) | 0.97862 | -1.17% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.76758 | not timed (sides tied) | 0.76782 | -0.03% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.77163 | not timed (sides tied) | 0.76165 | +1.31% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.82276 | not timed (sides tied) | 0.82211 | +0.08% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.93212 | not timed (sides tied) | 0.95620 | -2.52% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.83171 | not timed (sides tied) | 0.82478 | +0.84% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.03004 | not timed (sides tied) | 1.00090 | +2.91% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.81543 | not timed (sides tied) | 0.80115 | +1.78% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.06539 | not timed (sides tied) | 1.03659 | +2.78% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.82929 | not timed (sides tied) | 0.82249 | +0.83% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.02975 | not timed (sides tied) | 1.00064 | +2.91% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.81624 | not timed (sides tied) | 0.80173 | +1.81% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.06664 | not timed (sides tied) | 1.03785 | +2.77% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.96289 | not timed (sides tied) | 0.96148 | +0.15% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.19646 | not timed (sides tied) | 1.18006 | +1.39% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.34623 | not timed (sides tied) | 1.33201 | +1.07% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 1.34597 | not timed (sides tied) | 1.31850 | +2.08% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.45558 | not timed (sides tied) | 0.46899 | -2.86% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.52236 | not timed (sides tied) | 0.52536 | -0.57% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.74192 | 0.71294 | 0.69352 | +6.98% | +2.80% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.73724 | 0.70825 | 0.69518 | +6.05% | +1.88% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.73460 | 0.70550 | 0.69802 | +5.24% | +1.07% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.70964 | 0.70883 | 0.69482 | +2.13% | +2.02% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.70495 | 0.70414 | 0.69648 | +1.22% | +1.10% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | OpenSTA rows | enumeration | path |
|---|---|---|---|
| 0.73753 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.73285 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.73021 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| 0.70964 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.70495 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

## verify_0p95V_m30C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 200 adder rows, which hold 69 distinct paths (pins and edges). In falling delay order, the first 5 distinct true paths and the false ones before them take 32 rows, 22 of which repeat an earlier path through another arc of a cell. The worst path timed again from the SDF that OpenSTA wrote arrives at 1.24118 ns.

| adder path | start | end | OpenSTA rows | OpenSTA (ns) | arrivals of its repeats (ns) | under the vector (ns) | ngspice (ns) | error | error under the vector |
|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] v | s[3] v | 4 | 1.24118 | 1.24118, 1.20086, 1.20086 | 1.20070 | 1.18520 | +4.72% | +1.31% |
| 2 | a[0] v | cout v | 2 | 1.23616 | 1.19583 | 1.19568 | 1.19324 | +3.60% | +0.20% |
| 3 | a[0] v | s[3] ^ | 4 | 1.22472 | 1.21518, 1.18440, 1.17485 | 1.17470 | 1.18024 | +3.77% | -0.47% |
| 4 | b[0] v | s[3] v | 4 | 1.18850 | 1.18850, 1.18850, 1.18850 | 1.18850 | 1.18211 | +0.54% | +0.54% |
| 5 | b[0] v | cout v | 2 | 1.18348 | 1.18348 | 1.18348 | 1.19015 | -0.56% | -0.56% |

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.36576 | not timed (sides tied) | 0.37012 | -1.18% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.36631 | not timed (sides tied) | 0.37252 | -1.67% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.66252 | not timed (sides tied) | 0.66070 | +0.27% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.67700 | not timed (sides tied) | 0.67559 | +0.21% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.72500 | not timed (sides tied) | 0.73655 | -1.57% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.74095 | not timed (sides tied) | 0.73638 | +0.62% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 1.03727 | not timed (sides tied) | 1.04148 | -0.40% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 1.06164 | not timed (sides tied) | 1.03944 | +2.14% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 1.09364 | not timed (sides tied) | 1.10658 | -1.17% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 1.11798 | not timed (sides tied) | 1.08571 | +2.97% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.93748 | not timed (sides tied) | 0.92083 | +1.81% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.96032 | not timed (sides tied) | 0.94410 | +1.72% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 1.02607 | not timed (sides tied) | 1.05983 | -3.19% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 1.01654 | not timed (sides tied) | 1.02883 | -1.19% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 1.13026 | not timed (sides tied) | 1.17551 | -3.85% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 1.12638 | not timed (sides tied) | 1.12998 | -0.32% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.60379 | not timed (sides tied) | 0.60981 | -0.99% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.59284 | not timed (sides tied) | 0.60490 | -1.99% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.73696 | not timed (sides tied) | 0.73207 | +0.67% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.71684 | not timed (sides tied) | 0.72015 | -0.46% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.82234 | not timed (sides tied) | 0.83812 | -1.88% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.80522 | not timed (sides tied) | 0.81544 | -1.25% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.39823 | not timed (sides tied) | 1.44780 | -3.42% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 1.40319 | not timed (sides tied) | 1.40346 | -0.02% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.50181 | not timed (sides tied) | 1.52950 | -1.81% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 1.60241 | not timed (sides tied) | 1.63513 | -2.00% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.26735 | not timed (sides tied) | 1.27601 | -0.68% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 1.27356 | not timed (sides tied) | 1.25859 | +1.19% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.38340 | not timed (sides tied) | 1.39364 | -0.73% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 1.56137 | not timed (sides tied) | 1.61734 | -3.46% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.39764 | not timed (sides tied) | 1.39582 | +0.13% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 1.71377 | not timed (sides tied) | 1.67894 | +2.07% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.39484 | not timed (sides tied) | 1.37756 | +1.25% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 1.73565 | not timed (sides tied) | 1.69757 | +2.24% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.39132 | not timed (sides tied) | 1.38996 | +0.10% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 1.71346 | not timed (sides tied) | 1.67857 | +2.08% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.39575 | not timed (sides tied) | 1.37840 | +1.26% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 1.73917 | not timed (sides tied) | 1.70081 | +2.26% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.61288 | not timed (sides tied) | 1.62480 | -0.73% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 1.93837 | not timed (sides tied) | 1.92014 | +0.95% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 2.20342 | not timed (sides tied) | 2.20385 | -0.02% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 2.20261 | not timed (sides tied) | 2.16871 | +1.56% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.74256 | not timed (sides tied) | 0.77074 | -3.66% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.83950 | not timed (sides tied) | 0.84844 | -1.05% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.24118 | 1.20070 | 1.18520 | +4.72% | +1.31% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.23616 | 1.19568 | 1.19324 | +3.60% | +0.20% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.22472 | 1.17470 | 1.18024 | +3.77% | -0.47% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 1.18850 | 1.18850 | 1.18211 | +0.54% | +0.54% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 1.18348 | 1.18348 | 1.19015 | -0.56% | -0.56% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | OpenSTA rows | enumeration | path |
|---|---|---|---|
| 1.23770 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.23267 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 1.22124 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| 1.18850 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 1.18348 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

## verify_1p55V_110C

ABC mapped the adder to 5 sg13g2_inv_2, 12 sg13g2_nand2_1, 9 sg13g2_xnor2_1. OpenSTA gave 200 adder rows, which hold 68 distinct paths (pins and edges). In falling delay order, the first 5 distinct true paths and the false ones before them take 36 rows, 25 of which repeat an earlier path through another arc of a cell. The worst path timed again from the SDF that OpenSTA wrote arrives at 0.47077 ns.

| adder path | start | end | OpenSTA rows | OpenSTA (ns) | arrivals of its repeats (ns) | under the vector (ns) | ngspice (ns) | error | error under the vector |
|---|---|---|---|---|---|---|---|---|---|
| 1 | a[0] v | s[3] v | 4 | 0.47079 | 0.47079, 0.45212, 0.45212 | 0.45012 | 0.42940 | +9.64% | +4.83% |
| 2 | a[0] v | cout v | 2 | 0.46672 | 0.44804 | 0.44606 | 0.42870 | +8.87% | +4.05% |
| 3 | a[0] v | s[3] ^ | 4 | 0.46496 | 0.46484, 0.44629, 0.44616 | 0.44422 | 0.43111 | +7.85% | +3.04% |
| 4 | b[0] v | s[3] v | 4 | 0.45200 | 0.45200, 0.45200, 0.45200 | 0.45014 | 0.43232 | +4.55% | +4.12% |
| 5 | b[0] v | cout v | 2 | 0.44792 | 0.44792 | 0.44608 | 0.43162 | +3.78% | +3.35% |

| design | side inputs | OpenSTA (ns) | OpenSTA under the vector (ns) | ngspice (ns) | error | error under the vector | path |
|---|---|---|---|---|---|---|---|
| chain inv_2_A | none | 0.15568 | not timed (sides tied) | 0.14683 | +6.02% | none | in_inv_2_A ^ to out_inv_2_A ^ through 8 cells |
| chain inv_2_A | none | 0.15756 | not timed (sides tied) | 0.14943 | +5.44% | none | in_inv_2_A v to out_inv_2_A v through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.26214 | not timed (sides tied) | 0.25103 | +4.43% | none | in_nand2_1_A_Bh ^ to out_nand2_1_A_Bh ^ through 8 cells |
| chain nand2_1_A_Bh | B=1 | 0.26408 | not timed (sides tied) | 0.25345 | +4.19% | none | in_nand2_1_A_Bh v to out_nand2_1_A_Bh v through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.28429 | not timed (sides tied) | 0.27723 | +2.55% | none | in_nand2_1_B_Ah ^ to out_nand2_1_B_Ah ^ through 8 cells |
| chain nand2_1_B_Ah | A=1 | 0.29467 | not timed (sides tied) | 0.28530 | +3.29% | none | in_nand2_1_B_Ah v to out_nand2_1_B_Ah v through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.38243 | not timed (sides tied) | 0.37185 | +2.84% | none | in_nand3_1_B_Ah_Ch ^ to out_nand3_1_B_Ah_Ch ^ through 8 cells |
| chain nand3_1_B_Ah_Ch | A=1 C=1 | 0.39497 | not timed (sides tied) | 0.38066 | +3.76% | none | in_nand3_1_B_Ah_Ch v to out_nand3_1_B_Ah_Ch v through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.40086 | not timed (sides tied) | 0.39387 | +1.77% | none | in_nand3_1_C_Ah_Bh ^ to out_nand3_1_C_Ah_Bh ^ through 8 cells |
| chain nand3_1_C_Ah_Bh | A=1 B=1 | 0.41913 | not timed (sides tied) | 0.40448 | +3.62% | none | in_nand3_1_C_Ah_Bh v to out_nand3_1_C_Ah_Bh v through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.34531 | not timed (sides tied) | 0.33019 | +4.58% | none | in_nand3_1_A_Bh_Ch ^ to out_nand3_1_A_Bh_Ch ^ through 8 cells |
| chain nand3_1_A_Bh_Ch | B=1 C=1 | 0.34977 | not timed (sides tied) | 0.33497 | +4.42% | none | in_nand3_1_A_Bh_Ch v to out_nand3_1_A_Bh_Ch v through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.41145 | not timed (sides tied) | 0.40419 | +1.80% | none | in_a21oi_1_A1_A2h_B1l ^ to out_a21oi_1_A1_A2h_B1l ^ through 8 cells |
| chain a21oi_1_A1_A2h_B1l | A2=1 B1=0 | 0.39953 | not timed (sides tied) | 0.39098 | +2.19% | none | in_a21oi_1_A1_A2h_B1l v to out_a21oi_1_A1_A2h_B1l v through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.44670 | not timed (sides tied) | 0.44440 | +0.52% | none | in_a21oi_1_A2_A1h_B1l ^ to out_a21oi_1_A2_A1h_B1l ^ through 8 cells |
| chain a21oi_1_A2_A1h_B1l | A1=1 B1=0 | 0.44225 | not timed (sides tied) | 0.43517 | +1.63% | none | in_a21oi_1_A2_A1h_B1l v to out_a21oi_1_A2_A1h_B1l v through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.24688 | not timed (sides tied) | 0.23603 | +4.60% | none | in_a21oi_1_B1_A1l_A2l ^ to out_a21oi_1_B1_A1l_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2l | A1=0 A2=0 | 0.24660 | not timed (sides tied) | 0.23752 | +3.82% | none | in_a21oi_1_B1_A1l_A2l v to out_a21oi_1_B1_A1l_A2l v through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.29323 | not timed (sides tied) | 0.27656 | +6.03% | none | in_a21oi_1_B1_A1l_A2h ^ to out_a21oi_1_B1_A1l_A2h ^ through 8 cells |
| chain a21oi_1_B1_A1l_A2h | A1=0 A2=1 | 0.29068 | not timed (sides tied) | 0.27590 | +5.36% | none | in_a21oi_1_B1_A1l_A2h v to out_a21oi_1_B1_A1l_A2h v through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.34193 | not timed (sides tied) | 0.33133 | +3.20% | none | in_a21oi_1_B1_A1h_A2l ^ to out_a21oi_1_B1_A1h_A2l ^ through 8 cells |
| chain a21oi_1_B1_A1h_A2l | A1=1 A2=0 | 0.34059 | not timed (sides tied) | 0.32819 | +3.78% | none | in_a21oi_1_B1_A1h_A2l v to out_a21oi_1_B1_A1h_A2l v through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.53433 | not timed (sides tied) | 0.53538 | -0.20% | none | in_xnor2_1_A_Bl ^ to out_xnor2_1_A_Bl ^ through 8 cells |
| chain xnor2_1_A_Bl | B=0 | 0.53440 | not timed (sides tied) | 0.52903 | +1.02% | none | in_xnor2_1_A_Bl v to out_xnor2_1_A_Bl v through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.55279 | not timed (sides tied) | 0.55212 | +0.12% | none | in_xnor2_1_A_Bh ^ to out_xnor2_1_A_Bh ^ through 8 cells |
| chain xnor2_1_A_Bh | B=1 | 0.62009 | not timed (sides tied) | 0.61984 | +0.04% | none | in_xnor2_1_A_Bh v to out_xnor2_1_A_Bh v through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.47620 | not timed (sides tied) | 0.46931 | +1.47% | none | in_xnor2_1_B_Al ^ to out_xnor2_1_B_Al ^ through 8 cells |
| chain xnor2_1_B_Al | A=0 | 0.48336 | not timed (sides tied) | 0.47404 | +1.97% | none | in_xnor2_1_B_Al v to out_xnor2_1_B_Al v through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.51669 | not timed (sides tied) | 0.51014 | +1.28% | none | in_xnor2_1_B_Ah ^ to out_xnor2_1_B_Ah ^ through 8 cells |
| chain xnor2_1_B_Ah | A=1 | 0.59015 | not timed (sides tied) | 0.60109 | -1.82% | none | in_xnor2_1_B_Ah v to out_xnor2_1_B_Ah v through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.53122 | not timed (sides tied) | 0.52237 | +1.69% | none | in_mux2_1_A0_A1l_Sl ^ to out_mux2_1_A0_A1l_Sl ^ through 8 cells |
| chain mux2_1_A0_A1l_Sl | A1=0 S=0 | 0.63782 | not timed (sides tied) | 0.61489 | +3.73% | none | in_mux2_1_A0_A1l_Sl v to out_mux2_1_A0_A1l_Sl v through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.51078 | not timed (sides tied) | 0.49854 | +2.46% | none | in_mux2_1_A0_A1h_Sl ^ to out_mux2_1_A0_A1h_Sl ^ through 8 cells |
| chain mux2_1_A0_A1h_Sl | A1=1 S=0 | 0.66788 | not timed (sides tied) | 0.64589 | +3.40% | none | in_mux2_1_A0_A1h_Sl v to out_mux2_1_A0_A1h_Sl v through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.53058 | not timed (sides tied) | 0.52176 | +1.69% | none | in_mux2_1_A1_A0l_Sh ^ to out_mux2_1_A1_A0l_Sh ^ through 8 cells |
| chain mux2_1_A1_A0l_Sh | A0=0 S=1 | 0.63761 | not timed (sides tied) | 0.61469 | +3.73% | none | in_mux2_1_A1_A0l_Sh v to out_mux2_1_A1_A0l_Sh v through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.51118 | not timed (sides tied) | 0.49888 | +2.47% | none | in_mux2_1_A1_A0h_Sh ^ to out_mux2_1_A1_A0h_Sh ^ through 8 cells |
| chain mux2_1_A1_A0h_Sh | A0=1 S=1 | 0.66831 | not timed (sides tied) | 0.64624 | +3.42% | none | in_mux2_1_A1_A0h_Sh v to out_mux2_1_A1_A0h_Sh v through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.60473 | not timed (sides tied) | 0.59706 | +1.29% | none | in_mux2_1_S_A0l_A1h ^ to out_mux2_1_S_A0l_A1h ^ through 8 cells |
| chain mux2_1_S_A0l_A1h | A0=0 A1=1 | 0.74472 | not timed (sides tied) | 0.73004 | +2.01% | none | in_mux2_1_S_A0l_A1h v to out_mux2_1_S_A0l_A1h v through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 0.84503 | not timed (sides tied) | 0.82950 | +1.87% | none | in_mux2_1_S_A0h_A1l ^ to out_mux2_1_S_A0h_A1l ^ through 8 cells |
| chain mux2_1_S_A0h_A1l | A0=1 A1=0 | 0.84616 | not timed (sides tied) | 0.82736 | +2.27% | none | in_mux2_1_S_A0h_A1l v to out_mux2_1_S_A0h_A1l v through 8 cells |
| chain buf_8_A | none | 0.29912 | not timed (sides tied) | 0.30467 | -1.82% | none | in_buf_8_A ^ to out_buf_8_A ^ through 8 cells |
| chain buf_8_A | none | 0.33027 | not timed (sides tied) | 0.32990 | +0.11% | none | in_buf_8_A v to out_buf_8_A v through 8 cells |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.47079 | 0.45012 | 0.42940 | +9.64% | +4.83% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.46672 | 0.44606 | 0.42870 | +8.87% | +4.05% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| adder4 | a[1]=0 a[2]=0 a[3]=0 b[0]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.46496 | 0.44422 | 0.43111 | +7.85% | +3.04% | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=0 cin=1 | 0.45200 | 0.45014 | 0.43232 | +4.55% | +4.12% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| adder4 | a[0]=0 a[1]=0 a[2]=0 a[3]=0 b[1]=1 b[2]=1 b[3]=1 cin=1 | 0.44792 | 0.44608 | 0.43162 | +3.78% | +3.35% | b[0] v _27_/B v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |

False adder paths, passed over in falling delay order:

| OpenSTA (ns) | OpenSTA rows | enumeration | path |
|---|---|---|---|
| 0.46689 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.46282 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
| 0.46107 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] ^ _21_/A ^ _21_/Y v _27_/A v _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y ^ s[3] ^ |
| 0.45200 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _42_/A v _42_/Y v s[3] v |
| 0.44861 | 4 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | a[0] v _21_/A v _21_/Y ^ _27_/A ^ _27_/Y ^ _28_/B ^ _28_/Y v _29_/B v _29_/Y ^ _32_/A ^ _32_/Y v _33_/B v _33_/Y ^ _36_/A ^ _36_/Y v _37_/B v _37_/Y ^ _42_/A ^ _42_/Y v s[3] v |
| 0.44792 | 2 | 256 vectors tried, 0 switch the path, 0 keep its side inputs steady | b[0] ^ _27_/B ^ _27_/Y v _28_/B v _28_/Y ^ _29_/B ^ _29_/Y v _32_/A v _32_/Y ^ _33_/B ^ _33_/Y v _36_/A v _36_/Y ^ _37_/B ^ _37_/Y v _41_/A v _41_/Y ^ _43_/B ^ _43_/Y v cout v |
