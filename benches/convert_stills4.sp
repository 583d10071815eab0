rajcyclicradix four DC inputs at 62.5 kS/s
* the centres of codes 32, 306, 717 and 991
.param video=0
.param nconv=4
.param vin0=-0.74921875 vin1=-0.32109375 vin2=0.32109375 vin3=0.74921875
.param vin4=0.74921875 vin5=0.74921875 vin6=0.74921875 vin7=0.74921875
.include convert_body.sp
.end
