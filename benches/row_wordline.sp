Brinz row slice: RD_EN to read wordline 0 into the load of one word across the array

.include ../spice/brz_row.spice

vpwr vpwr 0 {vdd}

* the word selected on port 0, the other drivers idle
vpa pa 0 {vdd}
vpb pb 0 {vdd}
vrd_en rd_en 0 pwl(0 0 1n 0 1.2n {vdd})
xrow pa pb 0 0 0 0 rd_en 0 0 0 rwl0 rwl1 wwl nl vpwr 0 brz_row

* Line load: the upper read stack device of sixteen cells, and the wire of sixteen drawn
* columns, 1.49 fF each in the column's extraction with its coupling taken to ground
.subckt read_gates RWL VGND
xm0 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm1 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm2 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm3 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm4 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm5 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm6 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm7 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm8 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm9 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm10 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm11 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm12 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm13 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm14 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm15 VGND RWL VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends read_gates
xgates rwl0 0 read_gates
cwire rwl0 0 23.8f

.options klu
.save v(rd_en) v(rwl0) v(rwl1)
.tran 5p 3n

.meas tran enable_at when v(rd_en)='0.5*vdd' rise=1
.meas tran line_at when v(rwl0)='0.9*vdd' rise=1
.meas tran delay_ns param='(line_at - enable_at) * 1e9'
.meas tran other_port_max max v(rwl1) from=1n to=3n

.end
