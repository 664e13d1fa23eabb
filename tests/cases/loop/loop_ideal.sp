Tian probe on a loop of ideal elements

* Amplifier -A(s) vc behind za at node a, feedback divider rb1 rb2 from node b with vc = H vb.
* The probe runs a, vmeter_a, x, vinject, y, vmeter_b, b and iinject pushes current into y.
.subckt loop_fixture va vb params: gm=2m r1=1meg c1=4p c2=2.6p za=2k rb1=3.3k rb2=2.7k vamp=0 iamp=0
g1 0 p1 c 0 {gm}
r1 p1 0 {r1}
c1 p1 0 {c1}
e2 q 0 p1 0 1
r2 q p2 1k
c2 p2 0 {c2}
e3 o 0 p2 0 -1
ra o va {za}
vmeter_a va x 0
vinject0 x x1 sin(0 {vamp} 1meg 0 0 0)
vinject1 x1 x2 sin(0 {vamp} 2meg 0 0 37)
vinject2 x2 x3 sin(0 {vamp} 3meg 0 0 74)
vinject3 x3 x4 sin(0 {vamp} 4meg 0 0 111)
vinject4 x4 x5 sin(0 {vamp} 5meg 0 0 148)
vinject5 x5 x6 sin(0 {vamp} 7meg 0 0 185)
vinject6 x6 x7 sin(0 {vamp} 10meg 0 0 222)
vinject7 x7 x8 sin(0 {vamp} 12meg 0 0 259)
vinject8 x8 x9 sin(0 {vamp} 15meg 0 0 296)
vinject9 x9 x10 sin(0 {vamp} 20meg 0 0 333)
vinject10 x10 x11 sin(0 {vamp} 25meg 0 0 10)
vinject11 x11 x12 sin(0 {vamp} 30meg 0 0 47)
vinject12 x12 x13 sin(0 {vamp} 35meg 0 0 84)
vinject13 x13 x14 sin(0 {vamp} 40meg 0 0 121)
vinject14 x14 x15 sin(0 {vamp} 50meg 0 0 158)
vinject15 x15 x16 sin(0 {vamp} 60meg 0 0 195)
vinject16 x16 x17 sin(0 {vamp} 80meg 0 0 232)
vinject17 x17 x18 sin(0 {vamp} 100meg 0 0 269)
vinject18 x18 x19 sin(0 {vamp} 150meg 0 0 306)
vinject19 x19 y sin(0 {vamp} 200meg 0 0 343)
iinject0 0 y sin(0 {iamp} 1meg 0 0 0)
iinject1 0 y sin(0 {iamp} 2meg 0 0 53)
iinject2 0 y sin(0 {iamp} 3meg 0 0 106)
iinject3 0 y sin(0 {iamp} 4meg 0 0 159)
iinject4 0 y sin(0 {iamp} 5meg 0 0 212)
iinject5 0 y sin(0 {iamp} 7meg 0 0 265)
iinject6 0 y sin(0 {iamp} 10meg 0 0 318)
iinject7 0 y sin(0 {iamp} 12meg 0 0 11)
iinject8 0 y sin(0 {iamp} 15meg 0 0 64)
iinject9 0 y sin(0 {iamp} 20meg 0 0 117)
iinject10 0 y sin(0 {iamp} 25meg 0 0 170)
iinject11 0 y sin(0 {iamp} 30meg 0 0 223)
iinject12 0 y sin(0 {iamp} 35meg 0 0 276)
iinject13 0 y sin(0 {iamp} 40meg 0 0 329)
iinject14 0 y sin(0 {iamp} 50meg 0 0 22)
iinject15 0 y sin(0 {iamp} 60meg 0 0 75)
iinject16 0 y sin(0 {iamp} 80meg 0 0 128)
iinject17 0 y sin(0 {iamp} 100meg 0 0 181)
iinject18 0 y sin(0 {iamp} 150meg 0 0 234)
iinject19 0 y sin(0 {iamp} 200meg 0 0 287)
vmeter_b y vb 0
rb1 vb c {rb1}
rb2 c 0 {rb2}
.ends

xdm_v dm_va dm_vb loop_fixture gm=2m r1=1meg c1=3.979p c2=2.6526p za=2k rb1=3.3k rb2=2.7k vamp=1m iamp=0
xdm_i dm_ia dm_ib loop_fixture gm=2m r1=1meg c1=3.979p c2=2.6526p za=2k rb1=3.3k rb2=2.7k vamp=0 iamp=1u
xcm_v cm_va cm_vb loop_fixture gm=0.3m r1=1meg c1=1.5915p c2=6.3662p za=500 rb1=125 rb2=125 vamp=1m iamp=0
xcm_i cm_ia cm_ib loop_fixture gm=0.3m r1=1meg c1=1.5915p c2=6.3662p za=500 rb1=125 rb2=125 vamp=0 iamp=1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-6 abstol=1e-15 vntol=1e-9
tran 0.1n 1.2u 0 0.1n
linearize
wrdata loop_dm_v.txt v(dm_va) v(dm_vb) i(v.xdm_v.vmeter_a) i(v.xdm_v.vmeter_b)
wrdata loop_dm_i.txt v(dm_ia) v(dm_ib) i(v.xdm_i.vmeter_a) i(v.xdm_i.vmeter_b)
wrdata loop_cm_v.txt v(cm_va) v(cm_vb) i(v.xcm_v.vmeter_a) i(v.xcm_v.vmeter_b)
wrdata loop_cm_i.txt v(cm_ia) v(cm_ib) i(v.xcm_i.vmeter_a) i(v.xcm_i.vmeter_b)
echo 2e-7 1.2e-6 > loop_tones.txt
echo 1e6 >> loop_tones.txt
echo 2e6 >> loop_tones.txt
echo 3e6 >> loop_tones.txt
echo 4e6 >> loop_tones.txt
echo 5e6 >> loop_tones.txt
echo 7e6 >> loop_tones.txt
echo 10e6 >> loop_tones.txt
echo 12e6 >> loop_tones.txt
echo 15e6 >> loop_tones.txt
echo 20e6 >> loop_tones.txt
echo 25e6 >> loop_tones.txt
echo 30e6 >> loop_tones.txt
echo 35e6 >> loop_tones.txt
echo 40e6 >> loop_tones.txt
echo 50e6 >> loop_tones.txt
echo 60e6 >> loop_tones.txt
echo 80e6 >> loop_tones.txt
echo 100e6 >> loop_tones.txt
echo 150e6 >> loop_tones.txt
echo 200e6 >> loop_tones.txt
.endc
.end
