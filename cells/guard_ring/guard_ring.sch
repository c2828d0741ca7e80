v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {guard ring around the default wrapped template (inverter_driver). A p+ substrate ring is no device:} -300 -200 0 0 0.3 0.3 {}
T {it joins the substrate net, brought out as the ring's own pin (vss).} -300 -170 0 0 0.3 0.3 {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=in}
C {devices/opin.sym} 200 0 0 0 {name=p2 lab=out}
C {devices/iopin.sym} 0 -100 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} 0 100 0 0 {name=p4 lab=vss}
C {inverter_driver/inverter_driver.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -40 0 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 40 0 0 1 {name=l2 lab=out}
C {devices/lab_pin.sym} 0 -30 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 0 30 0 1 {name=l4 lab=vss}
