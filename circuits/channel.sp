* Pixel channel top level
.include bias.sp
.include preamp.sp
.include gain.sp
.include shaper.sp
.include peakdet.sp
.include diffamp.sp

.subckt channel IN OUT OUTREF IREF RANGE FREEZE HOLD RESET CLEAR BYPASS VDD VSS
Xbias IREF BYPASS VREF VREFB VX VOREF IWEAK IBPRE IBGAIN IBSHAPER IBPEAK IBDIFF VDD VSS bias
Xpre IN PRE VREF VREFB IWEAK IBPRE RESET BYPASS VDD VSS preamp
Xgain PRE AMP VX IBGAIN VDD VSS gain
Xshaper AMP SHAPED RANGE IBSHAPER VDD VSS shaper
Xpeak SHAPED HELD BASE FREEZE HOLD CLEAR IBPEAK VDD VSS peakdet
Xdiff HELD BASE OUT OUTREF VOREF IBDIFF VDD VSS diffamp
.ends channel
