// parameter file without the second amplifier's settling time
`define AALF_PREFILTER_HZ 5100.0
`define AALF_PREFILTER_LOSS 0.0067
`define AALF_OTA1_GAIN_DB 82.0
`define AALF_OTA2_GAIN_DB 82.0
`define AALF_OTA1_SETTLE_US 0.26
`define AALF_OUTPUT_CM_V 0.6
