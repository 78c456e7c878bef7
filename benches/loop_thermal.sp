loop start: the HBTs' thermal networks, 1 mW into each thermal node with the device unbiased
* The fields between at-signs are filled in by python/foydl/transistor_loop.py.
.include @HEADER@

@DEVICES@

.control
op
@AT_OP@
tran 10p @RISE_AT@ 0 10p uic
@AT_RISE@
quit
.endc
.end
