* Far-end bench load, ideal parts
.subckt far_end inp inn vss
rtp inp tap 50
rtn inn tap 50
ctap tap vss 100p
cpadp inp vss 200f  ; pad and ESD
cpadn inn vss 200f
.ends far_end
