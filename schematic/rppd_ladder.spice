* rppd_ladder: 228 rppd units of 1 um by 20 um in series from vss to top in 6 rows, taps after unit 190
* Written by schematic/rppd_ladder.tcl. Each row has a dummy at both ends with both heads on vss.
.subckt rppd_ladder top tap vss
xunit1 n1 vss vss rppd w=1u l=20u
xunit2 n2 n1 vss rppd w=1u l=20u
xunit3 n3 n2 vss rppd w=1u l=20u
xunit4 n4 n3 vss rppd w=1u l=20u
xunit5 n5 n4 vss rppd w=1u l=20u
xunit6 n6 n5 vss rppd w=1u l=20u
xunit7 n7 n6 vss rppd w=1u l=20u
xunit8 n8 n7 vss rppd w=1u l=20u
xunit9 n9 n8 vss rppd w=1u l=20u
xunit10 n10 n9 vss rppd w=1u l=20u
xunit11 n11 n10 vss rppd w=1u l=20u
xunit12 n12 n11 vss rppd w=1u l=20u
xunit13 n13 n12 vss rppd w=1u l=20u
xunit14 n14 n13 vss rppd w=1u l=20u
xunit15 n15 n14 vss rppd w=1u l=20u
xunit16 n16 n15 vss rppd w=1u l=20u
xunit17 n17 n16 vss rppd w=1u l=20u
xunit18 n18 n17 vss rppd w=1u l=20u
xunit19 n19 n18 vss rppd w=1u l=20u
xunit20 n20 n19 vss rppd w=1u l=20u
xunit21 n21 n20 vss rppd w=1u l=20u
xunit22 n22 n21 vss rppd w=1u l=20u
xunit23 n23 n22 vss rppd w=1u l=20u
xunit24 n24 n23 vss rppd w=1u l=20u
xunit25 n25 n24 vss rppd w=1u l=20u
xunit26 n26 n25 vss rppd w=1u l=20u
xunit27 n27 n26 vss rppd w=1u l=20u
xunit28 n28 n27 vss rppd w=1u l=20u
xunit29 n29 n28 vss rppd w=1u l=20u
xunit30 n30 n29 vss rppd w=1u l=20u
xunit31 n31 n30 vss rppd w=1u l=20u
xunit32 n32 n31 vss rppd w=1u l=20u
xunit33 n33 n32 vss rppd w=1u l=20u
xunit34 n34 n33 vss rppd w=1u l=20u
xunit35 n35 n34 vss rppd w=1u l=20u
xunit36 n36 n35 vss rppd w=1u l=20u
xunit37 n37 n36 vss rppd w=1u l=20u
xunit38 n38 n37 vss rppd w=1u l=20u
xunit39 n39 n38 vss rppd w=1u l=20u
xunit40 n40 n39 vss rppd w=1u l=20u
xunit41 n41 n40 vss rppd w=1u l=20u
xunit42 n42 n41 vss rppd w=1u l=20u
xunit43 n43 n42 vss rppd w=1u l=20u
xunit44 n44 n43 vss rppd w=1u l=20u
xunit45 n45 n44 vss rppd w=1u l=20u
xunit46 n46 n45 vss rppd w=1u l=20u
xunit47 n47 n46 vss rppd w=1u l=20u
xunit48 n48 n47 vss rppd w=1u l=20u
xunit49 n49 n48 vss rppd w=1u l=20u
xunit50 n50 n49 vss rppd w=1u l=20u
xunit51 n51 n50 vss rppd w=1u l=20u
xunit52 n52 n51 vss rppd w=1u l=20u
xunit53 n53 n52 vss rppd w=1u l=20u
xunit54 n54 n53 vss rppd w=1u l=20u
xunit55 n55 n54 vss rppd w=1u l=20u
xunit56 n56 n55 vss rppd w=1u l=20u
xunit57 n57 n56 vss rppd w=1u l=20u
xunit58 n58 n57 vss rppd w=1u l=20u
xunit59 n59 n58 vss rppd w=1u l=20u
xunit60 n60 n59 vss rppd w=1u l=20u
xunit61 n61 n60 vss rppd w=1u l=20u
xunit62 n62 n61 vss rppd w=1u l=20u
xunit63 n63 n62 vss rppd w=1u l=20u
xunit64 n64 n63 vss rppd w=1u l=20u
xunit65 n65 n64 vss rppd w=1u l=20u
xunit66 n66 n65 vss rppd w=1u l=20u
xunit67 n67 n66 vss rppd w=1u l=20u
xunit68 n68 n67 vss rppd w=1u l=20u
xunit69 n69 n68 vss rppd w=1u l=20u
xunit70 n70 n69 vss rppd w=1u l=20u
xunit71 n71 n70 vss rppd w=1u l=20u
xunit72 n72 n71 vss rppd w=1u l=20u
xunit73 n73 n72 vss rppd w=1u l=20u
xunit74 n74 n73 vss rppd w=1u l=20u
xunit75 n75 n74 vss rppd w=1u l=20u
xunit76 n76 n75 vss rppd w=1u l=20u
xunit77 n77 n76 vss rppd w=1u l=20u
xunit78 n78 n77 vss rppd w=1u l=20u
xunit79 n79 n78 vss rppd w=1u l=20u
xunit80 n80 n79 vss rppd w=1u l=20u
xunit81 n81 n80 vss rppd w=1u l=20u
xunit82 n82 n81 vss rppd w=1u l=20u
xunit83 n83 n82 vss rppd w=1u l=20u
xunit84 n84 n83 vss rppd w=1u l=20u
xunit85 n85 n84 vss rppd w=1u l=20u
xunit86 n86 n85 vss rppd w=1u l=20u
xunit87 n87 n86 vss rppd w=1u l=20u
xunit88 n88 n87 vss rppd w=1u l=20u
xunit89 n89 n88 vss rppd w=1u l=20u
xunit90 n90 n89 vss rppd w=1u l=20u
xunit91 n91 n90 vss rppd w=1u l=20u
xunit92 n92 n91 vss rppd w=1u l=20u
xunit93 n93 n92 vss rppd w=1u l=20u
xunit94 n94 n93 vss rppd w=1u l=20u
xunit95 n95 n94 vss rppd w=1u l=20u
xunit96 n96 n95 vss rppd w=1u l=20u
xunit97 n97 n96 vss rppd w=1u l=20u
xunit98 n98 n97 vss rppd w=1u l=20u
xunit99 n99 n98 vss rppd w=1u l=20u
xunit100 n100 n99 vss rppd w=1u l=20u
xunit101 n101 n100 vss rppd w=1u l=20u
xunit102 n102 n101 vss rppd w=1u l=20u
xunit103 n103 n102 vss rppd w=1u l=20u
xunit104 n104 n103 vss rppd w=1u l=20u
xunit105 n105 n104 vss rppd w=1u l=20u
xunit106 n106 n105 vss rppd w=1u l=20u
xunit107 n107 n106 vss rppd w=1u l=20u
xunit108 n108 n107 vss rppd w=1u l=20u
xunit109 n109 n108 vss rppd w=1u l=20u
xunit110 n110 n109 vss rppd w=1u l=20u
xunit111 n111 n110 vss rppd w=1u l=20u
xunit112 n112 n111 vss rppd w=1u l=20u
xunit113 n113 n112 vss rppd w=1u l=20u
xunit114 n114 n113 vss rppd w=1u l=20u
xunit115 n115 n114 vss rppd w=1u l=20u
xunit116 n116 n115 vss rppd w=1u l=20u
xunit117 n117 n116 vss rppd w=1u l=20u
xunit118 n118 n117 vss rppd w=1u l=20u
xunit119 n119 n118 vss rppd w=1u l=20u
xunit120 n120 n119 vss rppd w=1u l=20u
xunit121 n121 n120 vss rppd w=1u l=20u
xunit122 n122 n121 vss rppd w=1u l=20u
xunit123 n123 n122 vss rppd w=1u l=20u
xunit124 n124 n123 vss rppd w=1u l=20u
xunit125 n125 n124 vss rppd w=1u l=20u
xunit126 n126 n125 vss rppd w=1u l=20u
xunit127 n127 n126 vss rppd w=1u l=20u
xunit128 n128 n127 vss rppd w=1u l=20u
xunit129 n129 n128 vss rppd w=1u l=20u
xunit130 n130 n129 vss rppd w=1u l=20u
xunit131 n131 n130 vss rppd w=1u l=20u
xunit132 n132 n131 vss rppd w=1u l=20u
xunit133 n133 n132 vss rppd w=1u l=20u
xunit134 n134 n133 vss rppd w=1u l=20u
xunit135 n135 n134 vss rppd w=1u l=20u
xunit136 n136 n135 vss rppd w=1u l=20u
xunit137 n137 n136 vss rppd w=1u l=20u
xunit138 n138 n137 vss rppd w=1u l=20u
xunit139 n139 n138 vss rppd w=1u l=20u
xunit140 n140 n139 vss rppd w=1u l=20u
xunit141 n141 n140 vss rppd w=1u l=20u
xunit142 n142 n141 vss rppd w=1u l=20u
xunit143 n143 n142 vss rppd w=1u l=20u
xunit144 n144 n143 vss rppd w=1u l=20u
xunit145 n145 n144 vss rppd w=1u l=20u
xunit146 n146 n145 vss rppd w=1u l=20u
xunit147 n147 n146 vss rppd w=1u l=20u
xunit148 n148 n147 vss rppd w=1u l=20u
xunit149 n149 n148 vss rppd w=1u l=20u
xunit150 n150 n149 vss rppd w=1u l=20u
xunit151 n151 n150 vss rppd w=1u l=20u
xunit152 n152 n151 vss rppd w=1u l=20u
xunit153 n153 n152 vss rppd w=1u l=20u
xunit154 n154 n153 vss rppd w=1u l=20u
xunit155 n155 n154 vss rppd w=1u l=20u
xunit156 n156 n155 vss rppd w=1u l=20u
xunit157 n157 n156 vss rppd w=1u l=20u
xunit158 n158 n157 vss rppd w=1u l=20u
xunit159 n159 n158 vss rppd w=1u l=20u
xunit160 n160 n159 vss rppd w=1u l=20u
xunit161 n161 n160 vss rppd w=1u l=20u
xunit162 n162 n161 vss rppd w=1u l=20u
xunit163 n163 n162 vss rppd w=1u l=20u
xunit164 n164 n163 vss rppd w=1u l=20u
xunit165 n165 n164 vss rppd w=1u l=20u
xunit166 n166 n165 vss rppd w=1u l=20u
xunit167 n167 n166 vss rppd w=1u l=20u
xunit168 n168 n167 vss rppd w=1u l=20u
xunit169 n169 n168 vss rppd w=1u l=20u
xunit170 n170 n169 vss rppd w=1u l=20u
xunit171 n171 n170 vss rppd w=1u l=20u
xunit172 n172 n171 vss rppd w=1u l=20u
xunit173 n173 n172 vss rppd w=1u l=20u
xunit174 n174 n173 vss rppd w=1u l=20u
xunit175 n175 n174 vss rppd w=1u l=20u
xunit176 n176 n175 vss rppd w=1u l=20u
xunit177 n177 n176 vss rppd w=1u l=20u
xunit178 n178 n177 vss rppd w=1u l=20u
xunit179 n179 n178 vss rppd w=1u l=20u
xunit180 n180 n179 vss rppd w=1u l=20u
xunit181 n181 n180 vss rppd w=1u l=20u
xunit182 n182 n181 vss rppd w=1u l=20u
xunit183 n183 n182 vss rppd w=1u l=20u
xunit184 n184 n183 vss rppd w=1u l=20u
xunit185 n185 n184 vss rppd w=1u l=20u
xunit186 n186 n185 vss rppd w=1u l=20u
xunit187 n187 n186 vss rppd w=1u l=20u
xunit188 n188 n187 vss rppd w=1u l=20u
xunit189 n189 n188 vss rppd w=1u l=20u
xunit190 tap n189 vss rppd w=1u l=20u
xunit191 n191 tap vss rppd w=1u l=20u
xunit192 n192 n191 vss rppd w=1u l=20u
xunit193 n193 n192 vss rppd w=1u l=20u
xunit194 n194 n193 vss rppd w=1u l=20u
xunit195 n195 n194 vss rppd w=1u l=20u
xunit196 n196 n195 vss rppd w=1u l=20u
xunit197 n197 n196 vss rppd w=1u l=20u
xunit198 n198 n197 vss rppd w=1u l=20u
xunit199 n199 n198 vss rppd w=1u l=20u
xunit200 n200 n199 vss rppd w=1u l=20u
xunit201 n201 n200 vss rppd w=1u l=20u
xunit202 n202 n201 vss rppd w=1u l=20u
xunit203 n203 n202 vss rppd w=1u l=20u
xunit204 n204 n203 vss rppd w=1u l=20u
xunit205 n205 n204 vss rppd w=1u l=20u
xunit206 n206 n205 vss rppd w=1u l=20u
xunit207 n207 n206 vss rppd w=1u l=20u
xunit208 n208 n207 vss rppd w=1u l=20u
xunit209 n209 n208 vss rppd w=1u l=20u
xunit210 n210 n209 vss rppd w=1u l=20u
xunit211 n211 n210 vss rppd w=1u l=20u
xunit212 n212 n211 vss rppd w=1u l=20u
xunit213 n213 n212 vss rppd w=1u l=20u
xunit214 n214 n213 vss rppd w=1u l=20u
xunit215 n215 n214 vss rppd w=1u l=20u
xunit216 n216 n215 vss rppd w=1u l=20u
xunit217 n217 n216 vss rppd w=1u l=20u
xunit218 n218 n217 vss rppd w=1u l=20u
xunit219 n219 n218 vss rppd w=1u l=20u
xunit220 n220 n219 vss rppd w=1u l=20u
xunit221 n221 n220 vss rppd w=1u l=20u
xunit222 n222 n221 vss rppd w=1u l=20u
xunit223 n223 n222 vss rppd w=1u l=20u
xunit224 n224 n223 vss rppd w=1u l=20u
xunit225 n225 n224 vss rppd w=1u l=20u
xunit226 n226 n225 vss rppd w=1u l=20u
xunit227 n227 n226 vss rppd w=1u l=20u
xunit228 top n227 vss rppd w=1u l=20u
xdummy0_left vss vss vss rppd w=1u l=20u
xdummy0_right vss vss vss rppd w=1u l=20u
xdummy1_left vss vss vss rppd w=1u l=20u
xdummy1_right vss vss vss rppd w=1u l=20u
xdummy2_left vss vss vss rppd w=1u l=20u
xdummy2_right vss vss vss rppd w=1u l=20u
xdummy3_left vss vss vss rppd w=1u l=20u
xdummy3_right vss vss vss rppd w=1u l=20u
xdummy4_left vss vss vss rppd w=1u l=20u
xdummy4_right vss vss vss rppd w=1u l=20u
xdummy5_left vss vss vss rppd w=1u l=20u
xdummy5_right vss vss vss rppd w=1u l=20u
.ends
