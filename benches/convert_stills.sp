rajcyclicradix eight DC inputs at 62.5 kS/s
* inputs at the centres of codes 32 to 991 in steps of 137
.param video=0
.param nconv=8
.param vin0=-0.74921875 vin1=-0.53515625 vin2=-0.32109375 vin3=-0.10703125
.param vin4=0.10703125 vin5=0.32109375 vin6=0.53515625 vin7=0.74921875
.include convert_body.sp
.end
