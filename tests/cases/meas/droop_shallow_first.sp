Droop, 50 mV dip first and 80 mV dip second, after a deep dip while parked
* expect droop_mv 80

.include quiet.inc

vi_pump_en inj_pump_en 0 pwl(0 -1.2 300n -1.2 301n 0)
vi_vout inj_vout 0 pwl(0 -1.38 290n -1.38 300n 0 500n 0 510n -1.13 540n -1.13 550n 0 700n 0 710n -1.16 740n -1.16 750n 0)
.end
