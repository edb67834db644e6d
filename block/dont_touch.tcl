#==============================================================================
# dont_touch.tcl         transmitter nets that no repair step may buffer
#==============================================================================

# The inputs, enables and lines swing 3.3 V, which the kit's 1.2 V buffers
# cannot carry, the lines carry milliamps, and the bias nets are analog
# levels. OpenROAD does not honour USE ANALOG on the LEF pins.
set_dont_touch [get_nets {DAT_P DAT_M OE_N BIAS_EN_N
                          P_EN_P N_EN_N_P P_EN_M N_EN_N_M
                          NBIAS1 NBIAS2 PBIAS1 PBIAS2 CNTR CBIAS_N CBIAS_P
                          DP DM}]
