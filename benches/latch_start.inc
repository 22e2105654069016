* LATCH START
* BIT is the inverse of the latch node qb, so start_bit=1 starts with the sink on ELEC
.ic v(xchannel.xcomparator.q)={start_bit*vdd} v(xchannel.xcomparator.qb)={(1-start_bit)*vdd}
