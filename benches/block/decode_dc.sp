decode_dc: DC figures of the decoder block: leakage into SEL with every select off, EN pull-down
* Schematic; the leakage matters at ff_hot (design review R10: net leakage into SEL <= 6 nA there).
* Every source is constant except SEL's steps, so the run starts from its DC solution.
* The decoder's selects come from stil_sel held in power-down (EN low through 1 kohm,
* D FAST RNG STB at 0 through 1 kohm), so all 256 fine and 16 coarse TGs are off.
* Taps: a string of 255 equal kit rppd resistors (2 um x 0.5 um, about 100 ohm) from
* 0.1 V at T0 to 0.45 V at T255 (the wide range), each end fed through 10 ohm, so tap k
* sits at 0.1 + 0.35 k / 255 V (plus about 0.14 mV at T0) whatever the corner's sheet
* resistance; the mid-string source resistance (about 6.4 kohm) is above the real
* ladder's 4.35 kohm.
* Logic inputs through 1 kohm with 100 ps edges.
* SEL is held through an ammeter at 0.1, 0.2, 0.3, 0.45 V in turn (25 ns each);
* each current is the mean over the last 10 ns of its step.
* This counts the 16 off coarse TGs and SEL's junctions; in use one coarse TG is on, and
* the 15 off fine TGs of the selected bus see at most 15 fine steps (20 mV) across them.
*
* Figures: i_seloff_<mV>_na = current into SEL from the decoder at each level (positive:
* leaking into SEL); i_seloff_max_na = worst |.|.
* i_enpd_ua = current of a second stil_enpd with its EN held at VDD through 1 kohm (mean over
* the run); v_enfloat_mv = EN of a third stil_enpd loaded only by a kit buf_1 input (undriven EN).

vdd vdd 0 {vdd}
vbot vbot 0 0.1
vtop vtop 0 0.45
rbot vbot T0 10
rtop vtop T255 10
XR0 T0 T1 0 rppd w=2u l=0.5u
XR1 T1 T2 0 rppd w=2u l=0.5u
XR2 T2 T3 0 rppd w=2u l=0.5u
XR3 T3 T4 0 rppd w=2u l=0.5u
XR4 T4 T5 0 rppd w=2u l=0.5u
XR5 T5 T6 0 rppd w=2u l=0.5u
XR6 T6 T7 0 rppd w=2u l=0.5u
XR7 T7 T8 0 rppd w=2u l=0.5u
XR8 T8 T9 0 rppd w=2u l=0.5u
XR9 T9 T10 0 rppd w=2u l=0.5u
XR10 T10 T11 0 rppd w=2u l=0.5u
XR11 T11 T12 0 rppd w=2u l=0.5u
XR12 T12 T13 0 rppd w=2u l=0.5u
XR13 T13 T14 0 rppd w=2u l=0.5u
XR14 T14 T15 0 rppd w=2u l=0.5u
XR15 T15 T16 0 rppd w=2u l=0.5u
XR16 T16 T17 0 rppd w=2u l=0.5u
XR17 T17 T18 0 rppd w=2u l=0.5u
XR18 T18 T19 0 rppd w=2u l=0.5u
XR19 T19 T20 0 rppd w=2u l=0.5u
XR20 T20 T21 0 rppd w=2u l=0.5u
XR21 T21 T22 0 rppd w=2u l=0.5u
XR22 T22 T23 0 rppd w=2u l=0.5u
XR23 T23 T24 0 rppd w=2u l=0.5u
XR24 T24 T25 0 rppd w=2u l=0.5u
XR25 T25 T26 0 rppd w=2u l=0.5u
XR26 T26 T27 0 rppd w=2u l=0.5u
XR27 T27 T28 0 rppd w=2u l=0.5u
XR28 T28 T29 0 rppd w=2u l=0.5u
XR29 T29 T30 0 rppd w=2u l=0.5u
XR30 T30 T31 0 rppd w=2u l=0.5u
XR31 T31 T32 0 rppd w=2u l=0.5u
XR32 T32 T33 0 rppd w=2u l=0.5u
XR33 T33 T34 0 rppd w=2u l=0.5u
XR34 T34 T35 0 rppd w=2u l=0.5u
XR35 T35 T36 0 rppd w=2u l=0.5u
XR36 T36 T37 0 rppd w=2u l=0.5u
XR37 T37 T38 0 rppd w=2u l=0.5u
XR38 T38 T39 0 rppd w=2u l=0.5u
XR39 T39 T40 0 rppd w=2u l=0.5u
XR40 T40 T41 0 rppd w=2u l=0.5u
XR41 T41 T42 0 rppd w=2u l=0.5u
XR42 T42 T43 0 rppd w=2u l=0.5u
XR43 T43 T44 0 rppd w=2u l=0.5u
XR44 T44 T45 0 rppd w=2u l=0.5u
XR45 T45 T46 0 rppd w=2u l=0.5u
XR46 T46 T47 0 rppd w=2u l=0.5u
XR47 T47 T48 0 rppd w=2u l=0.5u
XR48 T48 T49 0 rppd w=2u l=0.5u
XR49 T49 T50 0 rppd w=2u l=0.5u
XR50 T50 T51 0 rppd w=2u l=0.5u
XR51 T51 T52 0 rppd w=2u l=0.5u
XR52 T52 T53 0 rppd w=2u l=0.5u
XR53 T53 T54 0 rppd w=2u l=0.5u
XR54 T54 T55 0 rppd w=2u l=0.5u
XR55 T55 T56 0 rppd w=2u l=0.5u
XR56 T56 T57 0 rppd w=2u l=0.5u
XR57 T57 T58 0 rppd w=2u l=0.5u
XR58 T58 T59 0 rppd w=2u l=0.5u
XR59 T59 T60 0 rppd w=2u l=0.5u
XR60 T60 T61 0 rppd w=2u l=0.5u
XR61 T61 T62 0 rppd w=2u l=0.5u
XR62 T62 T63 0 rppd w=2u l=0.5u
XR63 T63 T64 0 rppd w=2u l=0.5u
XR64 T64 T65 0 rppd w=2u l=0.5u
XR65 T65 T66 0 rppd w=2u l=0.5u
XR66 T66 T67 0 rppd w=2u l=0.5u
XR67 T67 T68 0 rppd w=2u l=0.5u
XR68 T68 T69 0 rppd w=2u l=0.5u
XR69 T69 T70 0 rppd w=2u l=0.5u
XR70 T70 T71 0 rppd w=2u l=0.5u
XR71 T71 T72 0 rppd w=2u l=0.5u
XR72 T72 T73 0 rppd w=2u l=0.5u
XR73 T73 T74 0 rppd w=2u l=0.5u
XR74 T74 T75 0 rppd w=2u l=0.5u
XR75 T75 T76 0 rppd w=2u l=0.5u
XR76 T76 T77 0 rppd w=2u l=0.5u
XR77 T77 T78 0 rppd w=2u l=0.5u
XR78 T78 T79 0 rppd w=2u l=0.5u
XR79 T79 T80 0 rppd w=2u l=0.5u
XR80 T80 T81 0 rppd w=2u l=0.5u
XR81 T81 T82 0 rppd w=2u l=0.5u
XR82 T82 T83 0 rppd w=2u l=0.5u
XR83 T83 T84 0 rppd w=2u l=0.5u
XR84 T84 T85 0 rppd w=2u l=0.5u
XR85 T85 T86 0 rppd w=2u l=0.5u
XR86 T86 T87 0 rppd w=2u l=0.5u
XR87 T87 T88 0 rppd w=2u l=0.5u
XR88 T88 T89 0 rppd w=2u l=0.5u
XR89 T89 T90 0 rppd w=2u l=0.5u
XR90 T90 T91 0 rppd w=2u l=0.5u
XR91 T91 T92 0 rppd w=2u l=0.5u
XR92 T92 T93 0 rppd w=2u l=0.5u
XR93 T93 T94 0 rppd w=2u l=0.5u
XR94 T94 T95 0 rppd w=2u l=0.5u
XR95 T95 T96 0 rppd w=2u l=0.5u
XR96 T96 T97 0 rppd w=2u l=0.5u
XR97 T97 T98 0 rppd w=2u l=0.5u
XR98 T98 T99 0 rppd w=2u l=0.5u
XR99 T99 T100 0 rppd w=2u l=0.5u
XR100 T100 T101 0 rppd w=2u l=0.5u
XR101 T101 T102 0 rppd w=2u l=0.5u
XR102 T102 T103 0 rppd w=2u l=0.5u
XR103 T103 T104 0 rppd w=2u l=0.5u
XR104 T104 T105 0 rppd w=2u l=0.5u
XR105 T105 T106 0 rppd w=2u l=0.5u
XR106 T106 T107 0 rppd w=2u l=0.5u
XR107 T107 T108 0 rppd w=2u l=0.5u
XR108 T108 T109 0 rppd w=2u l=0.5u
XR109 T109 T110 0 rppd w=2u l=0.5u
XR110 T110 T111 0 rppd w=2u l=0.5u
XR111 T111 T112 0 rppd w=2u l=0.5u
XR112 T112 T113 0 rppd w=2u l=0.5u
XR113 T113 T114 0 rppd w=2u l=0.5u
XR114 T114 T115 0 rppd w=2u l=0.5u
XR115 T115 T116 0 rppd w=2u l=0.5u
XR116 T116 T117 0 rppd w=2u l=0.5u
XR117 T117 T118 0 rppd w=2u l=0.5u
XR118 T118 T119 0 rppd w=2u l=0.5u
XR119 T119 T120 0 rppd w=2u l=0.5u
XR120 T120 T121 0 rppd w=2u l=0.5u
XR121 T121 T122 0 rppd w=2u l=0.5u
XR122 T122 T123 0 rppd w=2u l=0.5u
XR123 T123 T124 0 rppd w=2u l=0.5u
XR124 T124 T125 0 rppd w=2u l=0.5u
XR125 T125 T126 0 rppd w=2u l=0.5u
XR126 T126 T127 0 rppd w=2u l=0.5u
XR127 T127 T128 0 rppd w=2u l=0.5u
XR128 T128 T129 0 rppd w=2u l=0.5u
XR129 T129 T130 0 rppd w=2u l=0.5u
XR130 T130 T131 0 rppd w=2u l=0.5u
XR131 T131 T132 0 rppd w=2u l=0.5u
XR132 T132 T133 0 rppd w=2u l=0.5u
XR133 T133 T134 0 rppd w=2u l=0.5u
XR134 T134 T135 0 rppd w=2u l=0.5u
XR135 T135 T136 0 rppd w=2u l=0.5u
XR136 T136 T137 0 rppd w=2u l=0.5u
XR137 T137 T138 0 rppd w=2u l=0.5u
XR138 T138 T139 0 rppd w=2u l=0.5u
XR139 T139 T140 0 rppd w=2u l=0.5u
XR140 T140 T141 0 rppd w=2u l=0.5u
XR141 T141 T142 0 rppd w=2u l=0.5u
XR142 T142 T143 0 rppd w=2u l=0.5u
XR143 T143 T144 0 rppd w=2u l=0.5u
XR144 T144 T145 0 rppd w=2u l=0.5u
XR145 T145 T146 0 rppd w=2u l=0.5u
XR146 T146 T147 0 rppd w=2u l=0.5u
XR147 T147 T148 0 rppd w=2u l=0.5u
XR148 T148 T149 0 rppd w=2u l=0.5u
XR149 T149 T150 0 rppd w=2u l=0.5u
XR150 T150 T151 0 rppd w=2u l=0.5u
XR151 T151 T152 0 rppd w=2u l=0.5u
XR152 T152 T153 0 rppd w=2u l=0.5u
XR153 T153 T154 0 rppd w=2u l=0.5u
XR154 T154 T155 0 rppd w=2u l=0.5u
XR155 T155 T156 0 rppd w=2u l=0.5u
XR156 T156 T157 0 rppd w=2u l=0.5u
XR157 T157 T158 0 rppd w=2u l=0.5u
XR158 T158 T159 0 rppd w=2u l=0.5u
XR159 T159 T160 0 rppd w=2u l=0.5u
XR160 T160 T161 0 rppd w=2u l=0.5u
XR161 T161 T162 0 rppd w=2u l=0.5u
XR162 T162 T163 0 rppd w=2u l=0.5u
XR163 T163 T164 0 rppd w=2u l=0.5u
XR164 T164 T165 0 rppd w=2u l=0.5u
XR165 T165 T166 0 rppd w=2u l=0.5u
XR166 T166 T167 0 rppd w=2u l=0.5u
XR167 T167 T168 0 rppd w=2u l=0.5u
XR168 T168 T169 0 rppd w=2u l=0.5u
XR169 T169 T170 0 rppd w=2u l=0.5u
XR170 T170 T171 0 rppd w=2u l=0.5u
XR171 T171 T172 0 rppd w=2u l=0.5u
XR172 T172 T173 0 rppd w=2u l=0.5u
XR173 T173 T174 0 rppd w=2u l=0.5u
XR174 T174 T175 0 rppd w=2u l=0.5u
XR175 T175 T176 0 rppd w=2u l=0.5u
XR176 T176 T177 0 rppd w=2u l=0.5u
XR177 T177 T178 0 rppd w=2u l=0.5u
XR178 T178 T179 0 rppd w=2u l=0.5u
XR179 T179 T180 0 rppd w=2u l=0.5u
XR180 T180 T181 0 rppd w=2u l=0.5u
XR181 T181 T182 0 rppd w=2u l=0.5u
XR182 T182 T183 0 rppd w=2u l=0.5u
XR183 T183 T184 0 rppd w=2u l=0.5u
XR184 T184 T185 0 rppd w=2u l=0.5u
XR185 T185 T186 0 rppd w=2u l=0.5u
XR186 T186 T187 0 rppd w=2u l=0.5u
XR187 T187 T188 0 rppd w=2u l=0.5u
XR188 T188 T189 0 rppd w=2u l=0.5u
XR189 T189 T190 0 rppd w=2u l=0.5u
XR190 T190 T191 0 rppd w=2u l=0.5u
XR191 T191 T192 0 rppd w=2u l=0.5u
XR192 T192 T193 0 rppd w=2u l=0.5u
XR193 T193 T194 0 rppd w=2u l=0.5u
XR194 T194 T195 0 rppd w=2u l=0.5u
XR195 T195 T196 0 rppd w=2u l=0.5u
XR196 T196 T197 0 rppd w=2u l=0.5u
XR197 T197 T198 0 rppd w=2u l=0.5u
XR198 T198 T199 0 rppd w=2u l=0.5u
XR199 T199 T200 0 rppd w=2u l=0.5u
XR200 T200 T201 0 rppd w=2u l=0.5u
XR201 T201 T202 0 rppd w=2u l=0.5u
XR202 T202 T203 0 rppd w=2u l=0.5u
XR203 T203 T204 0 rppd w=2u l=0.5u
XR204 T204 T205 0 rppd w=2u l=0.5u
XR205 T205 T206 0 rppd w=2u l=0.5u
XR206 T206 T207 0 rppd w=2u l=0.5u
XR207 T207 T208 0 rppd w=2u l=0.5u
XR208 T208 T209 0 rppd w=2u l=0.5u
XR209 T209 T210 0 rppd w=2u l=0.5u
XR210 T210 T211 0 rppd w=2u l=0.5u
XR211 T211 T212 0 rppd w=2u l=0.5u
XR212 T212 T213 0 rppd w=2u l=0.5u
XR213 T213 T214 0 rppd w=2u l=0.5u
XR214 T214 T215 0 rppd w=2u l=0.5u
XR215 T215 T216 0 rppd w=2u l=0.5u
XR216 T216 T217 0 rppd w=2u l=0.5u
XR217 T217 T218 0 rppd w=2u l=0.5u
XR218 T218 T219 0 rppd w=2u l=0.5u
XR219 T219 T220 0 rppd w=2u l=0.5u
XR220 T220 T221 0 rppd w=2u l=0.5u
XR221 T221 T222 0 rppd w=2u l=0.5u
XR222 T222 T223 0 rppd w=2u l=0.5u
XR223 T223 T224 0 rppd w=2u l=0.5u
XR224 T224 T225 0 rppd w=2u l=0.5u
XR225 T225 T226 0 rppd w=2u l=0.5u
XR226 T226 T227 0 rppd w=2u l=0.5u
XR227 T227 T228 0 rppd w=2u l=0.5u
XR228 T228 T229 0 rppd w=2u l=0.5u
XR229 T229 T230 0 rppd w=2u l=0.5u
XR230 T230 T231 0 rppd w=2u l=0.5u
XR231 T231 T232 0 rppd w=2u l=0.5u
XR232 T232 T233 0 rppd w=2u l=0.5u
XR233 T233 T234 0 rppd w=2u l=0.5u
XR234 T234 T235 0 rppd w=2u l=0.5u
XR235 T235 T236 0 rppd w=2u l=0.5u
XR236 T236 T237 0 rppd w=2u l=0.5u
XR237 T237 T238 0 rppd w=2u l=0.5u
XR238 T238 T239 0 rppd w=2u l=0.5u
XR239 T239 T240 0 rppd w=2u l=0.5u
XR240 T240 T241 0 rppd w=2u l=0.5u
XR241 T241 T242 0 rppd w=2u l=0.5u
XR242 T242 T243 0 rppd w=2u l=0.5u
XR243 T243 T244 0 rppd w=2u l=0.5u
XR244 T244 T245 0 rppd w=2u l=0.5u
XR245 T245 T246 0 rppd w=2u l=0.5u
XR246 T246 T247 0 rppd w=2u l=0.5u
XR247 T247 T248 0 rppd w=2u l=0.5u
XR248 T248 T249 0 rppd w=2u l=0.5u
XR249 T249 T250 0 rppd w=2u l=0.5u
XR250 T250 T251 0 rppd w=2u l=0.5u
XR251 T251 T252 0 rppd w=2u l=0.5u
XR252 T252 T253 0 rppd w=2u l=0.5u
XR253 T253 T254 0 rppd w=2u l=0.5u
XR254 T254 T255 0 rppd w=2u l=0.5u

vz zs 0 0
rz zs ZL 1k
ren zs EN 1k
xsel ZL ZL ZL ZL ZL ZL ZL ZL EN ZL ZL ZL FS0 FS1 FS2 FS3 FS4 FS5 FS6 FS7 FS8 FS9 FS10 FS11 FS12
+ FS13 FS14 FS15 FSB0 FSB1 FSB2 FSB3 FSB4 FSB5 FSB6 FSB7 FSB8 FSB9 FSB10 FSB11 FSB12 FSB13 FSB14
+ FSB15 CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15 CSB0 CSB1 CSB2
+ CSB3 CSB4 CSB5 CSB6 CSB7 CSB8 CSB9 CSB10 CSB11 CSB12 CSB13 CSB14 CSB15 ENN ENNB ENW ENWB ENA
+ ENAB FSTA FSTAB NRW NRWD vdd 0 stil_sel
xblank NRW NRWD vdd 0 stil_blank
xtg T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24
+ T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47
+ T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 T64 T65 T66 T67 T68 T69 T70
+ T71 T72 T73 T74 T75 T76 T77 T78 T79 T80 T81 T82 T83 T84 T85 T86 T87 T88 T89 T90 T91 T92 T93
+ T94 T95 T96 T97 T98 T99 T100 T101 T102 T103 T104 T105 T106 T107 T108 T109 T110 T111 T112 T113
+ T114 T115 T116 T117 T118 T119 T120 T121 T122 T123 T124 T125 T126 T127 T128 T129 T130 T131 T132
+ T133 T134 T135 T136 T137 T138 T139 T140 T141 T142 T143 T144 T145 T146 T147 T148 T149 T150 T151
+ T152 T153 T154 T155 T156 T157 T158 T159 T160 T161 T162 T163 T164 T165 T166 T167 T168 T169 T170
+ T171 T172 T173 T174 T175 T176 T177 T178 T179 T180 T181 T182 T183 T184 T185 T186 T187 T188 T189
+ T190 T191 T192 T193 T194 T195 T196 T197 T198 T199 T200 T201 T202 T203 T204 T205 T206 T207 T208
+ T209 T210 T211 T212 T213 T214 T215 T216 T217 T218 T219 T220 T221 T222 T223 T224 T225 T226 T227
+ T228 T229 T230 T231 T232 T233 T234 T235 T236 T237 T238 T239 T240 T241 T242 T243 T244 T245 T246
+ T247 T248 T249 T250 T251 T252 T253 T254 T255 FS0 FS1 FS2 FS3 FS4 FS5 FS6 FS7 FS8 FS9 FS10 FS11
+ FS12 FS13 FS14 FS15 FSB0 FSB1 FSB2 FSB3 FSB4 FSB5 FSB6 FSB7 FSB8 FSB9 FSB10 FSB11 FSB12 FSB13
+ FSB14 FSB15 CS0 CS1 CS2 CS3 CS4 CS5 CS6 CS7 CS8 CS9 CS10 CS11 CS12 CS13 CS14 CS15 CSB0 CSB1
+ CSB2 CSB3 CSB4 CSB5 CSB6 CSB7 CSB8 CSB9 CSB10 CSB11 CSB12 CSB13 CSB14 CSB15 SEL vdd 0
+ stil_tgarray
vsel SEL 0 pwl(0 0.1 25n 0.1 25.1n 0.2 50n 0.2 50.1n 0.3 75n 0.3 75.1n 0.45)
* EN pull-down driven high, and undriven
venh enhs 0 {vdd}
renh enhs ENH 1k
xpdh ENH 0 vdd stil_enpd
xpdf ENF 0 vdd stil_enpd
xbuff ENFX ENF vdd 0 sg13g2_buf_1

* rshunt: the buses and SEL float in power-down behind TGs that leak fA at ss_cold,
* and the operating point fails there without it; 1 Tohm adds 0.45 pA at most,
* far below the nA of leakage measured here.
.option method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save i(vsel) i(venh) v(ENF)
tran 50p 100n
meas tran il100 avg i(vsel) from=15n to=24.9n
let i_seloff_100_na = il100 * 1e9
meas tran il200 avg i(vsel) from=40n to=49.9n
let i_seloff_200_na = il200 * 1e9
meas tran il300 avg i(vsel) from=65n to=74.9n
let i_seloff_300_na = il300 * 1e9
meas tran il450 avg i(vsel) from=90n to=99.9n
let i_seloff_450_na = il450 * 1e9
meas tran ienh avg i(venh) from=0 to=100n
meas tran venf avg v(ENF) from=0 to=100n
let i_enpd_ua = -ienh * 1e6
let v_enfloat_mv = venf * 1e3
let i_seloff_max_na = abs(il100)
if abs(il200) > i_seloff_max_na
  let i_seloff_max_na = abs(il200)
end
if abs(il300) > i_seloff_max_na
  let i_seloff_max_na = abs(il300)
end
if abs(il450) > i_seloff_max_na
  let i_seloff_max_na = abs(il450)
end
let i_seloff_max_na = i_seloff_max_na * 1e9
echo "i_seloff_100_na = $&i_seloff_100_na"
echo "i_seloff_200_na = $&i_seloff_200_na"
echo "i_seloff_300_na = $&i_seloff_300_na"
echo "i_seloff_450_na = $&i_seloff_450_na"
echo "i_seloff_max_na = $&i_seloff_max_na"
echo "i_enpd_ua = $&i_enpd_ua"
echo "v_enfloat_mv = $&v_enfloat_mv"
.endc
.end
