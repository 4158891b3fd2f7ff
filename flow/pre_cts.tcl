# The tree builder gives a generated clock a tree of its own, rooted at the gate's output, and then
# leaves the gated registers about 0.9 ns behind the others at the slow corner. Without the two
# generated clocks it balances through the gates. post_cts.tcl reads the whole SDC again.
delete_generated_clock [get_clocks {CKS CKM}]
