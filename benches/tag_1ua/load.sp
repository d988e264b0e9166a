* Load-line bench of dickson_tag_1ua
Xdut VIN CLK VOUT 0 dickson_tag_1ua
.include "../pump_load.sp"
.end
