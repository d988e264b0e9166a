* Start-up bench of dickson_tag_1ua
Xdut VIN CLK VOUT 0 dickson_tag_1ua
.include "../pump_startup.sp"
.end
