* tt, mismatch
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
