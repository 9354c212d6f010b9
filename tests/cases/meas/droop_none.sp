Droop, VOUT above VIN throughout
* expect droop_mv 0

.include quiet.inc
.end
