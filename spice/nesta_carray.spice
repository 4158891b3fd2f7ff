.subckt nesta_carray TOPP TOPN BP5 BP4 BP3 BP2 BP1 BP0 BN5 BN4 BN3 BN2 BN1 BN0 VSS
* unit 1.8 x 1.8 um, 4.9 fF; top plate (PLUS) on the sampling node
* units placed one by one so that each draws its own mismatch

* P array
XCP5_0 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_1 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_2 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_3 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_4 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_5 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_6 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_7 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_8 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_9 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_10 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_11 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_12 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_13 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_14 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP5_15 TOPP BP5 cap_cmim w=1.8u l=1.8u
XCP4_0 TOPP BP4 cap_cmim w=1.8u l=1.8u
XCP4_1 TOPP BP4 cap_cmim w=1.8u l=1.8u
XCP4_2 TOPP BP4 cap_cmim w=1.8u l=1.8u
XCP4_3 TOPP BP4 cap_cmim w=1.8u l=1.8u
XCP4_4 TOPP BP4 cap_cmim w=1.8u l=1.8u
XCP4_5 TOPP BP4 cap_cmim w=1.8u l=1.8u
XCP4_6 TOPP BP4 cap_cmim w=1.8u l=1.8u
XCP4_7 TOPP BP4 cap_cmim w=1.8u l=1.8u
XCP3_0 TOPP BP3 cap_cmim w=1.8u l=1.8u
XCP3_1 TOPP BP3 cap_cmim w=1.8u l=1.8u
XCP3_2 TOPP BP3 cap_cmim w=1.8u l=1.8u
XCP3_3 TOPP BP3 cap_cmim w=1.8u l=1.8u
XCP2_0 TOPP BP2 cap_cmim w=1.8u l=1.8u
XCP2_1 TOPP BP2 cap_cmim w=1.8u l=1.8u
XCP1_0 TOPP BP1 cap_cmim w=1.8u l=1.8u
XCP0_0 TOPP BP0 cap_cmim w=1.8u l=1.8u

* N array
XCN5_0 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_1 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_2 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_3 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_4 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_5 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_6 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_7 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_8 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_9 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_10 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_11 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_12 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_13 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_14 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN5_15 TOPN BN5 cap_cmim w=1.8u l=1.8u
XCN4_0 TOPN BN4 cap_cmim w=1.8u l=1.8u
XCN4_1 TOPN BN4 cap_cmim w=1.8u l=1.8u
XCN4_2 TOPN BN4 cap_cmim w=1.8u l=1.8u
XCN4_3 TOPN BN4 cap_cmim w=1.8u l=1.8u
XCN4_4 TOPN BN4 cap_cmim w=1.8u l=1.8u
XCN4_5 TOPN BN4 cap_cmim w=1.8u l=1.8u
XCN4_6 TOPN BN4 cap_cmim w=1.8u l=1.8u
XCN4_7 TOPN BN4 cap_cmim w=1.8u l=1.8u
XCN3_0 TOPN BN3 cap_cmim w=1.8u l=1.8u
XCN3_1 TOPN BN3 cap_cmim w=1.8u l=1.8u
XCN3_2 TOPN BN3 cap_cmim w=1.8u l=1.8u
XCN3_3 TOPN BN3 cap_cmim w=1.8u l=1.8u
XCN2_0 TOPN BN2 cap_cmim w=1.8u l=1.8u
XCN2_1 TOPN BN2 cap_cmim w=1.8u l=1.8u
XCN1_0 TOPN BN1 cap_cmim w=1.8u l=1.8u
XCN0_0 TOPN BN0 cap_cmim w=1.8u l=1.8u
.ends
