* Output leakage bench of dickson_tag_2ua
Xdut VIN CLK VOUT 0 dickson_tag_2ua
.include "../pump_leakage.sp"
.end
