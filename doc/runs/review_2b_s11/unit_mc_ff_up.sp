* unit_mc_ff_up.sp  unit current mismatch, 400 instances in one operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ff_mm
.option temp=125 seed=2024
Vdd vdd 0 1.95
* gate from an ideal-matched bias, a separate diode drives a VCVS
Iref vdd gr 36.7u
Xr gr gr 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
Eg g 0 gr 0 1
Vd d 0 0.55
V0 d d0 0
X0 d0 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V1 d d1 0
X1 d1 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V2 d d2 0
X2 d2 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V3 d d3 0
X3 d3 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V4 d d4 0
X4 d4 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V5 d d5 0
X5 d5 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V6 d d6 0
X6 d6 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V7 d d7 0
X7 d7 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V8 d d8 0
X8 d8 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V9 d d9 0
X9 d9 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V10 d d10 0
X10 d10 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V11 d d11 0
X11 d11 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V12 d d12 0
X12 d12 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V13 d d13 0
X13 d13 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V14 d d14 0
X14 d14 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V15 d d15 0
X15 d15 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V16 d d16 0
X16 d16 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V17 d d17 0
X17 d17 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V18 d d18 0
X18 d18 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V19 d d19 0
X19 d19 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V20 d d20 0
X20 d20 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V21 d d21 0
X21 d21 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V22 d d22 0
X22 d22 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V23 d d23 0
X23 d23 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V24 d d24 0
X24 d24 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V25 d d25 0
X25 d25 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V26 d d26 0
X26 d26 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V27 d d27 0
X27 d27 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V28 d d28 0
X28 d28 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V29 d d29 0
X29 d29 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V30 d d30 0
X30 d30 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V31 d d31 0
X31 d31 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V32 d d32 0
X32 d32 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V33 d d33 0
X33 d33 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V34 d d34 0
X34 d34 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V35 d d35 0
X35 d35 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V36 d d36 0
X36 d36 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V37 d d37 0
X37 d37 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V38 d d38 0
X38 d38 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V39 d d39 0
X39 d39 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V40 d d40 0
X40 d40 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V41 d d41 0
X41 d41 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V42 d d42 0
X42 d42 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V43 d d43 0
X43 d43 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V44 d d44 0
X44 d44 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V45 d d45 0
X45 d45 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V46 d d46 0
X46 d46 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V47 d d47 0
X47 d47 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V48 d d48 0
X48 d48 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V49 d d49 0
X49 d49 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V50 d d50 0
X50 d50 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V51 d d51 0
X51 d51 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V52 d d52 0
X52 d52 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V53 d d53 0
X53 d53 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V54 d d54 0
X54 d54 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V55 d d55 0
X55 d55 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V56 d d56 0
X56 d56 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V57 d d57 0
X57 d57 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V58 d d58 0
X58 d58 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V59 d d59 0
X59 d59 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V60 d d60 0
X60 d60 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V61 d d61 0
X61 d61 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V62 d d62 0
X62 d62 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V63 d d63 0
X63 d63 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V64 d d64 0
X64 d64 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V65 d d65 0
X65 d65 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V66 d d66 0
X66 d66 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V67 d d67 0
X67 d67 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V68 d d68 0
X68 d68 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V69 d d69 0
X69 d69 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V70 d d70 0
X70 d70 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V71 d d71 0
X71 d71 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V72 d d72 0
X72 d72 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V73 d d73 0
X73 d73 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V74 d d74 0
X74 d74 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V75 d d75 0
X75 d75 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V76 d d76 0
X76 d76 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V77 d d77 0
X77 d77 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V78 d d78 0
X78 d78 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V79 d d79 0
X79 d79 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V80 d d80 0
X80 d80 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V81 d d81 0
X81 d81 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V82 d d82 0
X82 d82 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V83 d d83 0
X83 d83 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V84 d d84 0
X84 d84 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V85 d d85 0
X85 d85 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V86 d d86 0
X86 d86 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V87 d d87 0
X87 d87 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V88 d d88 0
X88 d88 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V89 d d89 0
X89 d89 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V90 d d90 0
X90 d90 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V91 d d91 0
X91 d91 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V92 d d92 0
X92 d92 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V93 d d93 0
X93 d93 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V94 d d94 0
X94 d94 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V95 d d95 0
X95 d95 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V96 d d96 0
X96 d96 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V97 d d97 0
X97 d97 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V98 d d98 0
X98 d98 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V99 d d99 0
X99 d99 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V100 d d100 0
X100 d100 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V101 d d101 0
X101 d101 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V102 d d102 0
X102 d102 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V103 d d103 0
X103 d103 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V104 d d104 0
X104 d104 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V105 d d105 0
X105 d105 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V106 d d106 0
X106 d106 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V107 d d107 0
X107 d107 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V108 d d108 0
X108 d108 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V109 d d109 0
X109 d109 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V110 d d110 0
X110 d110 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V111 d d111 0
X111 d111 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V112 d d112 0
X112 d112 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V113 d d113 0
X113 d113 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V114 d d114 0
X114 d114 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V115 d d115 0
X115 d115 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V116 d d116 0
X116 d116 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V117 d d117 0
X117 d117 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V118 d d118 0
X118 d118 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V119 d d119 0
X119 d119 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V120 d d120 0
X120 d120 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V121 d d121 0
X121 d121 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V122 d d122 0
X122 d122 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V123 d d123 0
X123 d123 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V124 d d124 0
X124 d124 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V125 d d125 0
X125 d125 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V126 d d126 0
X126 d126 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V127 d d127 0
X127 d127 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V128 d d128 0
X128 d128 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V129 d d129 0
X129 d129 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V130 d d130 0
X130 d130 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V131 d d131 0
X131 d131 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V132 d d132 0
X132 d132 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V133 d d133 0
X133 d133 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V134 d d134 0
X134 d134 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V135 d d135 0
X135 d135 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V136 d d136 0
X136 d136 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V137 d d137 0
X137 d137 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V138 d d138 0
X138 d138 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V139 d d139 0
X139 d139 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V140 d d140 0
X140 d140 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V141 d d141 0
X141 d141 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V142 d d142 0
X142 d142 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V143 d d143 0
X143 d143 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V144 d d144 0
X144 d144 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V145 d d145 0
X145 d145 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V146 d d146 0
X146 d146 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V147 d d147 0
X147 d147 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V148 d d148 0
X148 d148 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V149 d d149 0
X149 d149 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V150 d d150 0
X150 d150 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V151 d d151 0
X151 d151 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V152 d d152 0
X152 d152 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V153 d d153 0
X153 d153 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V154 d d154 0
X154 d154 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V155 d d155 0
X155 d155 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V156 d d156 0
X156 d156 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V157 d d157 0
X157 d157 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V158 d d158 0
X158 d158 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V159 d d159 0
X159 d159 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V160 d d160 0
X160 d160 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V161 d d161 0
X161 d161 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V162 d d162 0
X162 d162 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V163 d d163 0
X163 d163 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V164 d d164 0
X164 d164 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V165 d d165 0
X165 d165 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V166 d d166 0
X166 d166 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V167 d d167 0
X167 d167 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V168 d d168 0
X168 d168 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V169 d d169 0
X169 d169 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V170 d d170 0
X170 d170 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V171 d d171 0
X171 d171 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V172 d d172 0
X172 d172 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V173 d d173 0
X173 d173 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V174 d d174 0
X174 d174 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V175 d d175 0
X175 d175 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V176 d d176 0
X176 d176 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V177 d d177 0
X177 d177 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V178 d d178 0
X178 d178 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V179 d d179 0
X179 d179 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V180 d d180 0
X180 d180 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V181 d d181 0
X181 d181 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V182 d d182 0
X182 d182 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V183 d d183 0
X183 d183 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V184 d d184 0
X184 d184 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V185 d d185 0
X185 d185 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V186 d d186 0
X186 d186 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V187 d d187 0
X187 d187 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V188 d d188 0
X188 d188 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V189 d d189 0
X189 d189 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V190 d d190 0
X190 d190 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V191 d d191 0
X191 d191 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V192 d d192 0
X192 d192 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V193 d d193 0
X193 d193 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V194 d d194 0
X194 d194 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V195 d d195 0
X195 d195 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V196 d d196 0
X196 d196 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V197 d d197 0
X197 d197 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V198 d d198 0
X198 d198 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V199 d d199 0
X199 d199 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V200 d d200 0
X200 d200 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V201 d d201 0
X201 d201 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V202 d d202 0
X202 d202 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V203 d d203 0
X203 d203 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V204 d d204 0
X204 d204 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V205 d d205 0
X205 d205 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V206 d d206 0
X206 d206 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V207 d d207 0
X207 d207 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V208 d d208 0
X208 d208 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V209 d d209 0
X209 d209 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V210 d d210 0
X210 d210 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V211 d d211 0
X211 d211 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V212 d d212 0
X212 d212 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V213 d d213 0
X213 d213 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V214 d d214 0
X214 d214 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V215 d d215 0
X215 d215 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V216 d d216 0
X216 d216 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V217 d d217 0
X217 d217 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V218 d d218 0
X218 d218 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V219 d d219 0
X219 d219 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V220 d d220 0
X220 d220 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V221 d d221 0
X221 d221 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V222 d d222 0
X222 d222 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V223 d d223 0
X223 d223 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V224 d d224 0
X224 d224 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V225 d d225 0
X225 d225 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V226 d d226 0
X226 d226 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V227 d d227 0
X227 d227 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V228 d d228 0
X228 d228 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V229 d d229 0
X229 d229 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V230 d d230 0
X230 d230 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V231 d d231 0
X231 d231 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V232 d d232 0
X232 d232 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V233 d d233 0
X233 d233 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V234 d d234 0
X234 d234 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V235 d d235 0
X235 d235 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V236 d d236 0
X236 d236 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V237 d d237 0
X237 d237 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V238 d d238 0
X238 d238 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V239 d d239 0
X239 d239 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V240 d d240 0
X240 d240 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V241 d d241 0
X241 d241 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V242 d d242 0
X242 d242 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V243 d d243 0
X243 d243 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V244 d d244 0
X244 d244 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V245 d d245 0
X245 d245 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V246 d d246 0
X246 d246 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V247 d d247 0
X247 d247 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V248 d d248 0
X248 d248 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V249 d d249 0
X249 d249 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V250 d d250 0
X250 d250 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V251 d d251 0
X251 d251 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V252 d d252 0
X252 d252 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V253 d d253 0
X253 d253 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V254 d d254 0
X254 d254 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V255 d d255 0
X255 d255 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V256 d d256 0
X256 d256 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V257 d d257 0
X257 d257 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V258 d d258 0
X258 d258 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V259 d d259 0
X259 d259 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V260 d d260 0
X260 d260 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V261 d d261 0
X261 d261 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V262 d d262 0
X262 d262 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V263 d d263 0
X263 d263 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V264 d d264 0
X264 d264 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V265 d d265 0
X265 d265 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V266 d d266 0
X266 d266 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V267 d d267 0
X267 d267 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V268 d d268 0
X268 d268 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V269 d d269 0
X269 d269 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V270 d d270 0
X270 d270 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V271 d d271 0
X271 d271 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V272 d d272 0
X272 d272 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V273 d d273 0
X273 d273 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V274 d d274 0
X274 d274 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V275 d d275 0
X275 d275 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V276 d d276 0
X276 d276 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V277 d d277 0
X277 d277 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V278 d d278 0
X278 d278 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V279 d d279 0
X279 d279 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V280 d d280 0
X280 d280 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V281 d d281 0
X281 d281 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V282 d d282 0
X282 d282 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V283 d d283 0
X283 d283 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V284 d d284 0
X284 d284 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V285 d d285 0
X285 d285 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V286 d d286 0
X286 d286 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V287 d d287 0
X287 d287 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V288 d d288 0
X288 d288 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V289 d d289 0
X289 d289 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V290 d d290 0
X290 d290 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V291 d d291 0
X291 d291 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V292 d d292 0
X292 d292 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V293 d d293 0
X293 d293 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V294 d d294 0
X294 d294 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V295 d d295 0
X295 d295 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V296 d d296 0
X296 d296 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V297 d d297 0
X297 d297 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V298 d d298 0
X298 d298 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V299 d d299 0
X299 d299 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V300 d d300 0
X300 d300 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V301 d d301 0
X301 d301 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V302 d d302 0
X302 d302 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V303 d d303 0
X303 d303 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V304 d d304 0
X304 d304 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V305 d d305 0
X305 d305 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V306 d d306 0
X306 d306 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V307 d d307 0
X307 d307 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V308 d d308 0
X308 d308 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V309 d d309 0
X309 d309 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V310 d d310 0
X310 d310 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V311 d d311 0
X311 d311 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V312 d d312 0
X312 d312 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V313 d d313 0
X313 d313 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V314 d d314 0
X314 d314 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V315 d d315 0
X315 d315 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V316 d d316 0
X316 d316 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V317 d d317 0
X317 d317 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V318 d d318 0
X318 d318 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V319 d d319 0
X319 d319 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V320 d d320 0
X320 d320 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V321 d d321 0
X321 d321 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V322 d d322 0
X322 d322 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V323 d d323 0
X323 d323 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V324 d d324 0
X324 d324 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V325 d d325 0
X325 d325 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V326 d d326 0
X326 d326 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V327 d d327 0
X327 d327 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V328 d d328 0
X328 d328 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V329 d d329 0
X329 d329 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V330 d d330 0
X330 d330 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V331 d d331 0
X331 d331 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V332 d d332 0
X332 d332 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V333 d d333 0
X333 d333 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V334 d d334 0
X334 d334 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V335 d d335 0
X335 d335 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V336 d d336 0
X336 d336 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V337 d d337 0
X337 d337 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V338 d d338 0
X338 d338 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V339 d d339 0
X339 d339 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V340 d d340 0
X340 d340 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V341 d d341 0
X341 d341 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V342 d d342 0
X342 d342 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V343 d d343 0
X343 d343 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V344 d d344 0
X344 d344 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V345 d d345 0
X345 d345 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V346 d d346 0
X346 d346 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V347 d d347 0
X347 d347 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V348 d d348 0
X348 d348 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V349 d d349 0
X349 d349 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V350 d d350 0
X350 d350 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V351 d d351 0
X351 d351 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V352 d d352 0
X352 d352 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V353 d d353 0
X353 d353 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V354 d d354 0
X354 d354 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V355 d d355 0
X355 d355 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V356 d d356 0
X356 d356 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V357 d d357 0
X357 d357 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V358 d d358 0
X358 d358 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V359 d d359 0
X359 d359 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V360 d d360 0
X360 d360 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V361 d d361 0
X361 d361 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V362 d d362 0
X362 d362 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V363 d d363 0
X363 d363 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V364 d d364 0
X364 d364 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V365 d d365 0
X365 d365 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V366 d d366 0
X366 d366 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V367 d d367 0
X367 d367 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V368 d d368 0
X368 d368 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V369 d d369 0
X369 d369 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V370 d d370 0
X370 d370 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V371 d d371 0
X371 d371 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V372 d d372 0
X372 d372 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V373 d d373 0
X373 d373 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V374 d d374 0
X374 d374 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V375 d d375 0
X375 d375 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V376 d d376 0
X376 d376 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V377 d d377 0
X377 d377 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V378 d d378 0
X378 d378 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V379 d d379 0
X379 d379 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V380 d d380 0
X380 d380 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V381 d d381 0
X381 d381 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V382 d d382 0
X382 d382 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V383 d d383 0
X383 d383 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V384 d d384 0
X384 d384 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V385 d d385 0
X385 d385 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V386 d d386 0
X386 d386 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V387 d d387 0
X387 d387 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V388 d d388 0
X388 d388 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V389 d d389 0
X389 d389 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V390 d d390 0
X390 d390 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V391 d d391 0
X391 d391 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V392 d d392 0
X392 d392 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V393 d d393 0
X393 d393 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V394 d d394 0
X394 d394 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V395 d d395 0
X395 d395 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V396 d d396 0
X396 d396 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V397 d d397 0
X397 d397 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V398 d d398 0
X398 d398 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
V399 d d399 0
X399 d399 g 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3
.control
set num_threads=1
op
echo GATE $&v(g)
echo I $&i(V0)
echo I $&i(V1)
echo I $&i(V2)
echo I $&i(V3)
echo I $&i(V4)
echo I $&i(V5)
echo I $&i(V6)
echo I $&i(V7)
echo I $&i(V8)
echo I $&i(V9)
echo I $&i(V10)
echo I $&i(V11)
echo I $&i(V12)
echo I $&i(V13)
echo I $&i(V14)
echo I $&i(V15)
echo I $&i(V16)
echo I $&i(V17)
echo I $&i(V18)
echo I $&i(V19)
echo I $&i(V20)
echo I $&i(V21)
echo I $&i(V22)
echo I $&i(V23)
echo I $&i(V24)
echo I $&i(V25)
echo I $&i(V26)
echo I $&i(V27)
echo I $&i(V28)
echo I $&i(V29)
echo I $&i(V30)
echo I $&i(V31)
echo I $&i(V32)
echo I $&i(V33)
echo I $&i(V34)
echo I $&i(V35)
echo I $&i(V36)
echo I $&i(V37)
echo I $&i(V38)
echo I $&i(V39)
echo I $&i(V40)
echo I $&i(V41)
echo I $&i(V42)
echo I $&i(V43)
echo I $&i(V44)
echo I $&i(V45)
echo I $&i(V46)
echo I $&i(V47)
echo I $&i(V48)
echo I $&i(V49)
echo I $&i(V50)
echo I $&i(V51)
echo I $&i(V52)
echo I $&i(V53)
echo I $&i(V54)
echo I $&i(V55)
echo I $&i(V56)
echo I $&i(V57)
echo I $&i(V58)
echo I $&i(V59)
echo I $&i(V60)
echo I $&i(V61)
echo I $&i(V62)
echo I $&i(V63)
echo I $&i(V64)
echo I $&i(V65)
echo I $&i(V66)
echo I $&i(V67)
echo I $&i(V68)
echo I $&i(V69)
echo I $&i(V70)
echo I $&i(V71)
echo I $&i(V72)
echo I $&i(V73)
echo I $&i(V74)
echo I $&i(V75)
echo I $&i(V76)
echo I $&i(V77)
echo I $&i(V78)
echo I $&i(V79)
echo I $&i(V80)
echo I $&i(V81)
echo I $&i(V82)
echo I $&i(V83)
echo I $&i(V84)
echo I $&i(V85)
echo I $&i(V86)
echo I $&i(V87)
echo I $&i(V88)
echo I $&i(V89)
echo I $&i(V90)
echo I $&i(V91)
echo I $&i(V92)
echo I $&i(V93)
echo I $&i(V94)
echo I $&i(V95)
echo I $&i(V96)
echo I $&i(V97)
echo I $&i(V98)
echo I $&i(V99)
echo I $&i(V100)
echo I $&i(V101)
echo I $&i(V102)
echo I $&i(V103)
echo I $&i(V104)
echo I $&i(V105)
echo I $&i(V106)
echo I $&i(V107)
echo I $&i(V108)
echo I $&i(V109)
echo I $&i(V110)
echo I $&i(V111)
echo I $&i(V112)
echo I $&i(V113)
echo I $&i(V114)
echo I $&i(V115)
echo I $&i(V116)
echo I $&i(V117)
echo I $&i(V118)
echo I $&i(V119)
echo I $&i(V120)
echo I $&i(V121)
echo I $&i(V122)
echo I $&i(V123)
echo I $&i(V124)
echo I $&i(V125)
echo I $&i(V126)
echo I $&i(V127)
echo I $&i(V128)
echo I $&i(V129)
echo I $&i(V130)
echo I $&i(V131)
echo I $&i(V132)
echo I $&i(V133)
echo I $&i(V134)
echo I $&i(V135)
echo I $&i(V136)
echo I $&i(V137)
echo I $&i(V138)
echo I $&i(V139)
echo I $&i(V140)
echo I $&i(V141)
echo I $&i(V142)
echo I $&i(V143)
echo I $&i(V144)
echo I $&i(V145)
echo I $&i(V146)
echo I $&i(V147)
echo I $&i(V148)
echo I $&i(V149)
echo I $&i(V150)
echo I $&i(V151)
echo I $&i(V152)
echo I $&i(V153)
echo I $&i(V154)
echo I $&i(V155)
echo I $&i(V156)
echo I $&i(V157)
echo I $&i(V158)
echo I $&i(V159)
echo I $&i(V160)
echo I $&i(V161)
echo I $&i(V162)
echo I $&i(V163)
echo I $&i(V164)
echo I $&i(V165)
echo I $&i(V166)
echo I $&i(V167)
echo I $&i(V168)
echo I $&i(V169)
echo I $&i(V170)
echo I $&i(V171)
echo I $&i(V172)
echo I $&i(V173)
echo I $&i(V174)
echo I $&i(V175)
echo I $&i(V176)
echo I $&i(V177)
echo I $&i(V178)
echo I $&i(V179)
echo I $&i(V180)
echo I $&i(V181)
echo I $&i(V182)
echo I $&i(V183)
echo I $&i(V184)
echo I $&i(V185)
echo I $&i(V186)
echo I $&i(V187)
echo I $&i(V188)
echo I $&i(V189)
echo I $&i(V190)
echo I $&i(V191)
echo I $&i(V192)
echo I $&i(V193)
echo I $&i(V194)
echo I $&i(V195)
echo I $&i(V196)
echo I $&i(V197)
echo I $&i(V198)
echo I $&i(V199)
echo I $&i(V200)
echo I $&i(V201)
echo I $&i(V202)
echo I $&i(V203)
echo I $&i(V204)
echo I $&i(V205)
echo I $&i(V206)
echo I $&i(V207)
echo I $&i(V208)
echo I $&i(V209)
echo I $&i(V210)
echo I $&i(V211)
echo I $&i(V212)
echo I $&i(V213)
echo I $&i(V214)
echo I $&i(V215)
echo I $&i(V216)
echo I $&i(V217)
echo I $&i(V218)
echo I $&i(V219)
echo I $&i(V220)
echo I $&i(V221)
echo I $&i(V222)
echo I $&i(V223)
echo I $&i(V224)
echo I $&i(V225)
echo I $&i(V226)
echo I $&i(V227)
echo I $&i(V228)
echo I $&i(V229)
echo I $&i(V230)
echo I $&i(V231)
echo I $&i(V232)
echo I $&i(V233)
echo I $&i(V234)
echo I $&i(V235)
echo I $&i(V236)
echo I $&i(V237)
echo I $&i(V238)
echo I $&i(V239)
echo I $&i(V240)
echo I $&i(V241)
echo I $&i(V242)
echo I $&i(V243)
echo I $&i(V244)
echo I $&i(V245)
echo I $&i(V246)
echo I $&i(V247)
echo I $&i(V248)
echo I $&i(V249)
echo I $&i(V250)
echo I $&i(V251)
echo I $&i(V252)
echo I $&i(V253)
echo I $&i(V254)
echo I $&i(V255)
echo I $&i(V256)
echo I $&i(V257)
echo I $&i(V258)
echo I $&i(V259)
echo I $&i(V260)
echo I $&i(V261)
echo I $&i(V262)
echo I $&i(V263)
echo I $&i(V264)
echo I $&i(V265)
echo I $&i(V266)
echo I $&i(V267)
echo I $&i(V268)
echo I $&i(V269)
echo I $&i(V270)
echo I $&i(V271)
echo I $&i(V272)
echo I $&i(V273)
echo I $&i(V274)
echo I $&i(V275)
echo I $&i(V276)
echo I $&i(V277)
echo I $&i(V278)
echo I $&i(V279)
echo I $&i(V280)
echo I $&i(V281)
echo I $&i(V282)
echo I $&i(V283)
echo I $&i(V284)
echo I $&i(V285)
echo I $&i(V286)
echo I $&i(V287)
echo I $&i(V288)
echo I $&i(V289)
echo I $&i(V290)
echo I $&i(V291)
echo I $&i(V292)
echo I $&i(V293)
echo I $&i(V294)
echo I $&i(V295)
echo I $&i(V296)
echo I $&i(V297)
echo I $&i(V298)
echo I $&i(V299)
echo I $&i(V300)
echo I $&i(V301)
echo I $&i(V302)
echo I $&i(V303)
echo I $&i(V304)
echo I $&i(V305)
echo I $&i(V306)
echo I $&i(V307)
echo I $&i(V308)
echo I $&i(V309)
echo I $&i(V310)
echo I $&i(V311)
echo I $&i(V312)
echo I $&i(V313)
echo I $&i(V314)
echo I $&i(V315)
echo I $&i(V316)
echo I $&i(V317)
echo I $&i(V318)
echo I $&i(V319)
echo I $&i(V320)
echo I $&i(V321)
echo I $&i(V322)
echo I $&i(V323)
echo I $&i(V324)
echo I $&i(V325)
echo I $&i(V326)
echo I $&i(V327)
echo I $&i(V328)
echo I $&i(V329)
echo I $&i(V330)
echo I $&i(V331)
echo I $&i(V332)
echo I $&i(V333)
echo I $&i(V334)
echo I $&i(V335)
echo I $&i(V336)
echo I $&i(V337)
echo I $&i(V338)
echo I $&i(V339)
echo I $&i(V340)
echo I $&i(V341)
echo I $&i(V342)
echo I $&i(V343)
echo I $&i(V344)
echo I $&i(V345)
echo I $&i(V346)
echo I $&i(V347)
echo I $&i(V348)
echo I $&i(V349)
echo I $&i(V350)
echo I $&i(V351)
echo I $&i(V352)
echo I $&i(V353)
echo I $&i(V354)
echo I $&i(V355)
echo I $&i(V356)
echo I $&i(V357)
echo I $&i(V358)
echo I $&i(V359)
echo I $&i(V360)
echo I $&i(V361)
echo I $&i(V362)
echo I $&i(V363)
echo I $&i(V364)
echo I $&i(V365)
echo I $&i(V366)
echo I $&i(V367)
echo I $&i(V368)
echo I $&i(V369)
echo I $&i(V370)
echo I $&i(V371)
echo I $&i(V372)
echo I $&i(V373)
echo I $&i(V374)
echo I $&i(V375)
echo I $&i(V376)
echo I $&i(V377)
echo I $&i(V378)
echo I $&i(V379)
echo I $&i(V380)
echo I $&i(V381)
echo I $&i(V382)
echo I $&i(V383)
echo I $&i(V384)
echo I $&i(V385)
echo I $&i(V386)
echo I $&i(V387)
echo I $&i(V388)
echo I $&i(V389)
echo I $&i(V390)
echo I $&i(V391)
echo I $&i(V392)
echo I $&i(V393)
echo I $&i(V394)
echo I $&i(V395)
echo I $&i(V396)
echo I $&i(V397)
echo I $&i(V398)
echo I $&i(V399)
.endc
.end
