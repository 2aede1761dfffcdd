v {xschem version=3.4.7 file_version=1.2
* ===============================================================================
* pd_mirror.sym  Pull-down HV mirror, nfet_g5v0d10v5 at gain G
* ===============================================================================
}
G {}
K {type=primitive
format="@name @pinlist pd_mirror"
template="name=x1"
}
V {}
S {}
E {}
B 4 -40 -40 40 40 {}
L 4 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=IN dir=inout}
T {IN} -36 -6 0 0 0.2 0.2 {}
L 4 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=OUT dir=inout}
T {OUT} 10 -6 0 0 0.2 0.2 {}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {VSS} 4 26 0 0 0.2 0.2 {}
T {@symname} -36 44 0 0 0.2 0.2 {}
T {@name} 44 -30 0 0 0.2 0.2 {}
