// deliberately garbled parameter file: the prefilter pole is typed with letters O for zeros
`define AALF_PREFILTER_HZ 51OO.0
`define AALF_PREFILTER_LOSS 0.0067
`define AALF_OTA1_GAIN_DB 82.0
`define AALF_OTA2_GAIN_DB 82.0
`define AALF_OTA1_SETTLE_US 0.26
`define AALF_OTA2_SETTLE_US 0.35
`define AALF_OUTPUT_CM_V 0.6
