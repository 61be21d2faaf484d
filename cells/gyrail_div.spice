* gyrail_div: VCORE to VFB, two equal halves of ten rhigh units (325 kohm each)
.subckt gyrail_div VCORE VFB VSS

* upper half
xru0 VCORE U1 VSS rhigh w=0.5u l=110u
xru1 U1 U2 VSS rhigh w=0.5u l=110u
xru2 U2 U3 VSS rhigh w=0.5u l=110u
xru3 U3 U4 VSS rhigh w=0.5u l=110u
xru4 U4 U5 VSS rhigh w=0.5u l=110u
xru5 U5 U6 VSS rhigh w=0.5u l=110u
xru6 U6 U7 VSS rhigh w=0.5u l=110u
xru7 U7 U8 VSS rhigh w=0.5u l=110u
xru8 U8 U9 VSS rhigh w=0.5u l=110u
xru9 U9 VFB VSS rhigh w=0.5u l=110u

* lower half
xrl0 VFB L1 VSS rhigh w=0.5u l=110u
xrl1 L1 L2 VSS rhigh w=0.5u l=110u
xrl2 L2 L3 VSS rhigh w=0.5u l=110u
xrl3 L3 L4 VSS rhigh w=0.5u l=110u
xrl4 L4 L5 VSS rhigh w=0.5u l=110u
xrl5 L5 L6 VSS rhigh w=0.5u l=110u
xrl6 L6 L7 VSS rhigh w=0.5u l=110u
xrl7 L7 L8 VSS rhigh w=0.5u l=110u
xrl8 L8 L9 VSS rhigh w=0.5u l=110u
xrl9 L9 VSS VSS rhigh w=0.5u l=110u

* end dummies
xrd0 VSS VSS VSS rhigh w=0.5u l=110u
xrd1 VSS VSS VSS rhigh w=0.5u l=110u

xwf VFB VSS cparasitic c=20f
.ends gyrail_div
