Estrix cycle bench as a test case: only its .tran line is read
.tran 0.1u 2350u 0 0.5u
.end
