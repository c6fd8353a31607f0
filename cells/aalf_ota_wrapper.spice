.subckt aalf_ota_wrapper vdd vss inp inn outp outn cmfb vbp vbpc vbnc vbn
xamp vdd vss inp inn outp outn cmfb vbp vbpc vbnc vbn boostp casgatep boostn casgaten aalf_ota

* boost loop probes
* the drawn amplifier brings each boost output and its cascode gate out apart, and these zero-volt
* sources join them, so that the stability bench can break each boost loop here on the extraction too
vboostp casgatep boostp dc 0
vboostn casgaten boostn dc 0

.ends aalf_ota_wrapper
