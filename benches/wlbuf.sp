FIRCA wordline level buffer loop gain and settling, loaded by the column
.include wlbuf.inc
.end
