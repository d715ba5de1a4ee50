rf_array read bitline droop under rf_read_heads, each read port holding a stored 1 for 21 ns

.option klu

* The supply net is not named vdd: ngspice takes a node after the hundredth of an instance line for a
* parameter when it bears a parameter's name, and rf_array has 130 ports.
Vsupply supply 0 {vdd}
Vvss vss 0 0
Voff off 0 0
Voffb offb 0 {vdd}

* TIMING
* Both ports precharge while pchb is low and evaluate while it is high. Each hold window runs 21 ns between
* the 50% points of pchb, and the measurement takes the droop while pchb stays within 5% of the supply, about
* 20.8 ns. The latch clocks and then the read wordlines open 0.5 ns and 1 ns into the window and close as far
* before its end. Edges take 0.25 ns from 0 to 100%, the inputs' 0.2 ns from 10 to 90%.
.param half=0.125n open1=2n close1=23n open2=25n close2=46n
Vpchb pchb 0 PWL(0 0 {open1-half} 0 {open1+half} {vdd} {close1-half} {vdd} {close1+half} 0
+ {open2-half} 0 {open2+half} {vdd} {close2-half} {vdd} {close2+half} 0)
Vrclkd rclkd 0 PWL(0 0 {open1+0.5n-half} 0 {open1+0.5n+half} {vdd} {close1-0.5n-half} {vdd} {close1-0.5n+half} 0
+ {open2+0.5n-half} 0 {open2+0.5n+half} {vdd} {close2-0.5n-half} {vdd} {close2-0.5n+half} 0)

* In the first window port 1 reads word 0, which stores 1, and port 0 reads word 1, which stores 0; in
* the second window the ports swap.
Vread1 read1 0 PWL(0 0 {open1+1n-half} 0 {open1+1n+half} {vdd} {close1-1n-half} {vdd} {close1-1n+half} 0)
Vread2 read2 0 PWL(0 0 {open2+1n-half} 0 {open2+1n+half} {vdd} {close2-1n-half} {vdd} {close2-1n+half} 0)

* Every write bitline toggles every 2 ns from 1.25 ns on, so that no edge meets an edge of another source.
* Its edges take 0.1 ns, faster than the inputs, since a buffer drives each write bitline.
Vwbl wbl 0 PULSE(0 {vdd} 1.2n 0.1n 0.1n 1.9n 4n)

* ARRAY AND HEADS
Xarray
+ off off off off off off off off off off off off off off off off
+ offb offb offb offb offb offb offb offb offb offb offb offb offb offb offb offb
+ off off off off off off off off off off off off off off off off
+ offb offb offb offb offb offb offb offb offb offb offb offb offb offb offb offb
+ read2 read1 off off off off off off off off off off off off off off
+ read1 read2 off off off off off off off off off off off off off off
+ wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl wbl
+ rbl0_0 rbl0_1 rbl0_2 rbl0_3 rbl0_4 rbl0_5 rbl0_6 rbl0_7
+ rbl1_0 rbl1_1 rbl1_2 rbl1_3 rbl1_4 rbl1_5 rbl1_6 rbl1_7
+ supply vss rf_array

Xheads pchb pchb rclkd rclkd
+ rbl0_0 rbl0_1 rbl0_2 rbl0_3 rbl0_4 rbl0_5 rbl0_6 rbl0_7
+ rbl1_0 rbl1_1 rbl1_2 rbl1_3 rbl1_4 rbl1_5 rbl1_6 rbl1_7
+ r0_data_0 r0_data_1 r0_data_2 r0_data_3 r0_data_4 r0_data_5 r0_data_6 r0_data_7
+ r1_data_0 r1_data_1 r1_data_2 r1_data_3 r1_data_4 r1_data_5 r1_data_6 r1_data_7
+ supply vss rf_read_heads

* OUTPUT LOADS
Cr0_data_0 r0_data_0 vss 50f
Cr0_data_1 r0_data_1 vss 50f
Cr0_data_2 r0_data_2 vss 50f
Cr0_data_3 r0_data_3 vss 50f
Cr0_data_4 r0_data_4 vss 50f
Cr0_data_5 r0_data_5 vss 50f
Cr0_data_6 r0_data_6 vss 50f
Cr0_data_7 r0_data_7 vss 50f
Cr1_data_0 r1_data_0 vss 50f
Cr1_data_1 r1_data_1 vss 50f
Cr1_data_2 r1_data_2 vss 50f
Cr1_data_3 r1_data_3 vss 50f
Cr1_data_4 r1_data_4 vss 50f
Cr1_data_5 r1_data_5 vss 50f
Cr1_data_6 r1_data_6 vss 50f
Cr1_data_7 r1_data_7 vss 50f

* STORED WORDS
* Word 0 holds 1 in every bit, the other 15 words hold 0. The storage nodes are named as in the
* schematic, which signoff maps onto the nets of the extracted array.
.ic v(xarray.xword0_bit0.q)={vdd} v(xarray.xword0_bit0.qb)=0 v(xarray.xword0_bit1.q)={vdd} v(xarray.xword0_bit1.qb)=0
.ic v(xarray.xword0_bit2.q)={vdd} v(xarray.xword0_bit2.qb)=0 v(xarray.xword0_bit3.q)={vdd} v(xarray.xword0_bit3.qb)=0
.ic v(xarray.xword0_bit4.q)={vdd} v(xarray.xword0_bit4.qb)=0 v(xarray.xword0_bit5.q)={vdd} v(xarray.xword0_bit5.qb)=0
.ic v(xarray.xword0_bit6.q)={vdd} v(xarray.xword0_bit6.qb)=0 v(xarray.xword0_bit7.q)={vdd} v(xarray.xword0_bit7.qb)=0
.ic v(xarray.xword1_bit0.q)=0 v(xarray.xword1_bit0.qb)={vdd} v(xarray.xword1_bit1.q)=0 v(xarray.xword1_bit1.qb)={vdd}
.ic v(xarray.xword1_bit2.q)=0 v(xarray.xword1_bit2.qb)={vdd} v(xarray.xword1_bit3.q)=0 v(xarray.xword1_bit3.qb)={vdd}
.ic v(xarray.xword1_bit4.q)=0 v(xarray.xword1_bit4.qb)={vdd} v(xarray.xword1_bit5.q)=0 v(xarray.xword1_bit5.qb)={vdd}
.ic v(xarray.xword1_bit6.q)=0 v(xarray.xword1_bit6.qb)={vdd} v(xarray.xword1_bit7.q)=0 v(xarray.xword1_bit7.qb)={vdd}
.ic v(xarray.xword2_bit0.q)=0 v(xarray.xword2_bit0.qb)={vdd} v(xarray.xword2_bit1.q)=0 v(xarray.xword2_bit1.qb)={vdd}
.ic v(xarray.xword2_bit2.q)=0 v(xarray.xword2_bit2.qb)={vdd} v(xarray.xword2_bit3.q)=0 v(xarray.xword2_bit3.qb)={vdd}
.ic v(xarray.xword2_bit4.q)=0 v(xarray.xword2_bit4.qb)={vdd} v(xarray.xword2_bit5.q)=0 v(xarray.xword2_bit5.qb)={vdd}
.ic v(xarray.xword2_bit6.q)=0 v(xarray.xword2_bit6.qb)={vdd} v(xarray.xword2_bit7.q)=0 v(xarray.xword2_bit7.qb)={vdd}
.ic v(xarray.xword3_bit0.q)=0 v(xarray.xword3_bit0.qb)={vdd} v(xarray.xword3_bit1.q)=0 v(xarray.xword3_bit1.qb)={vdd}
.ic v(xarray.xword3_bit2.q)=0 v(xarray.xword3_bit2.qb)={vdd} v(xarray.xword3_bit3.q)=0 v(xarray.xword3_bit3.qb)={vdd}
.ic v(xarray.xword3_bit4.q)=0 v(xarray.xword3_bit4.qb)={vdd} v(xarray.xword3_bit5.q)=0 v(xarray.xword3_bit5.qb)={vdd}
.ic v(xarray.xword3_bit6.q)=0 v(xarray.xword3_bit6.qb)={vdd} v(xarray.xword3_bit7.q)=0 v(xarray.xword3_bit7.qb)={vdd}
.ic v(xarray.xword4_bit0.q)=0 v(xarray.xword4_bit0.qb)={vdd} v(xarray.xword4_bit1.q)=0 v(xarray.xword4_bit1.qb)={vdd}
.ic v(xarray.xword4_bit2.q)=0 v(xarray.xword4_bit2.qb)={vdd} v(xarray.xword4_bit3.q)=0 v(xarray.xword4_bit3.qb)={vdd}
.ic v(xarray.xword4_bit4.q)=0 v(xarray.xword4_bit4.qb)={vdd} v(xarray.xword4_bit5.q)=0 v(xarray.xword4_bit5.qb)={vdd}
.ic v(xarray.xword4_bit6.q)=0 v(xarray.xword4_bit6.qb)={vdd} v(xarray.xword4_bit7.q)=0 v(xarray.xword4_bit7.qb)={vdd}
.ic v(xarray.xword5_bit0.q)=0 v(xarray.xword5_bit0.qb)={vdd} v(xarray.xword5_bit1.q)=0 v(xarray.xword5_bit1.qb)={vdd}
.ic v(xarray.xword5_bit2.q)=0 v(xarray.xword5_bit2.qb)={vdd} v(xarray.xword5_bit3.q)=0 v(xarray.xword5_bit3.qb)={vdd}
.ic v(xarray.xword5_bit4.q)=0 v(xarray.xword5_bit4.qb)={vdd} v(xarray.xword5_bit5.q)=0 v(xarray.xword5_bit5.qb)={vdd}
.ic v(xarray.xword5_bit6.q)=0 v(xarray.xword5_bit6.qb)={vdd} v(xarray.xword5_bit7.q)=0 v(xarray.xword5_bit7.qb)={vdd}
.ic v(xarray.xword6_bit0.q)=0 v(xarray.xword6_bit0.qb)={vdd} v(xarray.xword6_bit1.q)=0 v(xarray.xword6_bit1.qb)={vdd}
.ic v(xarray.xword6_bit2.q)=0 v(xarray.xword6_bit2.qb)={vdd} v(xarray.xword6_bit3.q)=0 v(xarray.xword6_bit3.qb)={vdd}
.ic v(xarray.xword6_bit4.q)=0 v(xarray.xword6_bit4.qb)={vdd} v(xarray.xword6_bit5.q)=0 v(xarray.xword6_bit5.qb)={vdd}
.ic v(xarray.xword6_bit6.q)=0 v(xarray.xword6_bit6.qb)={vdd} v(xarray.xword6_bit7.q)=0 v(xarray.xword6_bit7.qb)={vdd}
.ic v(xarray.xword7_bit0.q)=0 v(xarray.xword7_bit0.qb)={vdd} v(xarray.xword7_bit1.q)=0 v(xarray.xword7_bit1.qb)={vdd}
.ic v(xarray.xword7_bit2.q)=0 v(xarray.xword7_bit2.qb)={vdd} v(xarray.xword7_bit3.q)=0 v(xarray.xword7_bit3.qb)={vdd}
.ic v(xarray.xword7_bit4.q)=0 v(xarray.xword7_bit4.qb)={vdd} v(xarray.xword7_bit5.q)=0 v(xarray.xword7_bit5.qb)={vdd}
.ic v(xarray.xword7_bit6.q)=0 v(xarray.xword7_bit6.qb)={vdd} v(xarray.xword7_bit7.q)=0 v(xarray.xword7_bit7.qb)={vdd}
.ic v(xarray.xword8_bit0.q)=0 v(xarray.xword8_bit0.qb)={vdd} v(xarray.xword8_bit1.q)=0 v(xarray.xword8_bit1.qb)={vdd}
.ic v(xarray.xword8_bit2.q)=0 v(xarray.xword8_bit2.qb)={vdd} v(xarray.xword8_bit3.q)=0 v(xarray.xword8_bit3.qb)={vdd}
.ic v(xarray.xword8_bit4.q)=0 v(xarray.xword8_bit4.qb)={vdd} v(xarray.xword8_bit5.q)=0 v(xarray.xword8_bit5.qb)={vdd}
.ic v(xarray.xword8_bit6.q)=0 v(xarray.xword8_bit6.qb)={vdd} v(xarray.xword8_bit7.q)=0 v(xarray.xword8_bit7.qb)={vdd}
.ic v(xarray.xword9_bit0.q)=0 v(xarray.xword9_bit0.qb)={vdd} v(xarray.xword9_bit1.q)=0 v(xarray.xword9_bit1.qb)={vdd}
.ic v(xarray.xword9_bit2.q)=0 v(xarray.xword9_bit2.qb)={vdd} v(xarray.xword9_bit3.q)=0 v(xarray.xword9_bit3.qb)={vdd}
.ic v(xarray.xword9_bit4.q)=0 v(xarray.xword9_bit4.qb)={vdd} v(xarray.xword9_bit5.q)=0 v(xarray.xword9_bit5.qb)={vdd}
.ic v(xarray.xword9_bit6.q)=0 v(xarray.xword9_bit6.qb)={vdd} v(xarray.xword9_bit7.q)=0 v(xarray.xword9_bit7.qb)={vdd}
.ic v(xarray.xword10_bit0.q)=0 v(xarray.xword10_bit0.qb)={vdd} v(xarray.xword10_bit1.q)=0 v(xarray.xword10_bit1.qb)={vdd}
.ic v(xarray.xword10_bit2.q)=0 v(xarray.xword10_bit2.qb)={vdd} v(xarray.xword10_bit3.q)=0 v(xarray.xword10_bit3.qb)={vdd}
.ic v(xarray.xword10_bit4.q)=0 v(xarray.xword10_bit4.qb)={vdd} v(xarray.xword10_bit5.q)=0 v(xarray.xword10_bit5.qb)={vdd}
.ic v(xarray.xword10_bit6.q)=0 v(xarray.xword10_bit6.qb)={vdd} v(xarray.xword10_bit7.q)=0 v(xarray.xword10_bit7.qb)={vdd}
.ic v(xarray.xword11_bit0.q)=0 v(xarray.xword11_bit0.qb)={vdd} v(xarray.xword11_bit1.q)=0 v(xarray.xword11_bit1.qb)={vdd}
.ic v(xarray.xword11_bit2.q)=0 v(xarray.xword11_bit2.qb)={vdd} v(xarray.xword11_bit3.q)=0 v(xarray.xword11_bit3.qb)={vdd}
.ic v(xarray.xword11_bit4.q)=0 v(xarray.xword11_bit4.qb)={vdd} v(xarray.xword11_bit5.q)=0 v(xarray.xword11_bit5.qb)={vdd}
.ic v(xarray.xword11_bit6.q)=0 v(xarray.xword11_bit6.qb)={vdd} v(xarray.xword11_bit7.q)=0 v(xarray.xword11_bit7.qb)={vdd}
.ic v(xarray.xword12_bit0.q)=0 v(xarray.xword12_bit0.qb)={vdd} v(xarray.xword12_bit1.q)=0 v(xarray.xword12_bit1.qb)={vdd}
.ic v(xarray.xword12_bit2.q)=0 v(xarray.xword12_bit2.qb)={vdd} v(xarray.xword12_bit3.q)=0 v(xarray.xword12_bit3.qb)={vdd}
.ic v(xarray.xword12_bit4.q)=0 v(xarray.xword12_bit4.qb)={vdd} v(xarray.xword12_bit5.q)=0 v(xarray.xword12_bit5.qb)={vdd}
.ic v(xarray.xword12_bit6.q)=0 v(xarray.xword12_bit6.qb)={vdd} v(xarray.xword12_bit7.q)=0 v(xarray.xword12_bit7.qb)={vdd}
.ic v(xarray.xword13_bit0.q)=0 v(xarray.xword13_bit0.qb)={vdd} v(xarray.xword13_bit1.q)=0 v(xarray.xword13_bit1.qb)={vdd}
.ic v(xarray.xword13_bit2.q)=0 v(xarray.xword13_bit2.qb)={vdd} v(xarray.xword13_bit3.q)=0 v(xarray.xword13_bit3.qb)={vdd}
.ic v(xarray.xword13_bit4.q)=0 v(xarray.xword13_bit4.qb)={vdd} v(xarray.xword13_bit5.q)=0 v(xarray.xword13_bit5.qb)={vdd}
.ic v(xarray.xword13_bit6.q)=0 v(xarray.xword13_bit6.qb)={vdd} v(xarray.xword13_bit7.q)=0 v(xarray.xword13_bit7.qb)={vdd}
.ic v(xarray.xword14_bit0.q)=0 v(xarray.xword14_bit0.qb)={vdd} v(xarray.xword14_bit1.q)=0 v(xarray.xword14_bit1.qb)={vdd}
.ic v(xarray.xword14_bit2.q)=0 v(xarray.xword14_bit2.qb)={vdd} v(xarray.xword14_bit3.q)=0 v(xarray.xword14_bit3.qb)={vdd}
.ic v(xarray.xword14_bit4.q)=0 v(xarray.xword14_bit4.qb)={vdd} v(xarray.xword14_bit5.q)=0 v(xarray.xword14_bit5.qb)={vdd}
.ic v(xarray.xword14_bit6.q)=0 v(xarray.xword14_bit6.qb)={vdd} v(xarray.xword14_bit7.q)=0 v(xarray.xword14_bit7.qb)={vdd}
.ic v(xarray.xword15_bit0.q)=0 v(xarray.xword15_bit0.qb)={vdd} v(xarray.xword15_bit1.q)=0 v(xarray.xword15_bit1.qb)={vdd}
.ic v(xarray.xword15_bit2.q)=0 v(xarray.xword15_bit2.qb)={vdd} v(xarray.xword15_bit3.q)=0 v(xarray.xword15_bit3.qb)={vdd}
.ic v(xarray.xword15_bit4.q)=0 v(xarray.xword15_bit4.qb)={vdd} v(xarray.xword15_bit5.q)=0 v(xarray.xword15_bit5.qb)={vdd}
.ic v(xarray.xword15_bit6.q)=0 v(xarray.xword15_bit6.qb)={vdd} v(xarray.xword15_bit7.q)=0 v(xarray.xword15_bit7.qb)={vdd}

.control
set wr_singlescale
set wr_vecnames
tran 50p 48n
let vdd = v(supply)
foreach bit 0 1 2 3 4 5 6 7
  let rbl0 = v(rbl0_{$bit})
  let rbl1 = v(rbl1_{$bit})
  let sense0 = v(xheads.sense0_{$bit})
  let sense1 = v(xheads.sense1_{$bit})
  wrdata droop_bit{$bit}.txt pchb vdd rbl0 rbl1 sense0 sense1
end
.endc

.end
