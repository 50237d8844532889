* written by benches/decks.py; edit the generator, not this file
.subckt mk_skew_ref ref_en skew0 skew1 skew2 skew3 vsk vz vdd vss

* enable
* minimum inverter, it drives only the enable and pull-down gates, 64.4 uA up and 82.2 uA down (id_tt)
xenp en_b ref_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xenn en_b ref_en vss vss sg13_lv_nmos w=0.15u l=0.13u
* wide, so its on-resistance costs under 0.15 lsb of gain at code 15
* 823.7 uA at full drive (id_extra_tt, 498.7 at ss) against the string's 12 uA
xtop top en_b vdd vdd sg13_lv_pmos w=4u l=0.13u
* takes 0.5 pf of vsk to vss in a few ns while the string is off, 116.9 uA (id_tt, 65.2 at ss)
xvskoff vsk en_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* rppd string, unit 1 at vss
* identical minimum units keep every tap an exact fraction of the string, whatever the sheet and head resistance
* no table applies to rppd
xr1 vss t1 vss rppd w=0.5e-6 l=0.5e-6
xr2 t1 t2 vss rppd w=0.5e-6 l=0.5e-6
xr3 t2 t3 vss rppd w=0.5e-6 l=0.5e-6
xr4 t3 t4 vss rppd w=0.5e-6 l=0.5e-6
xr5 t4 t5 vss rppd w=0.5e-6 l=0.5e-6
xr6 t5 t6 vss rppd w=0.5e-6 l=0.5e-6
xr7 t6 t7 vss rppd w=0.5e-6 l=0.5e-6
xr8 t7 t8 vss rppd w=0.5e-6 l=0.5e-6
xr9 t8 t9 vss rppd w=0.5e-6 l=0.5e-6
xr10 t9 t10 vss rppd w=0.5e-6 l=0.5e-6
xr11 t10 t11 vss rppd w=0.5e-6 l=0.5e-6
xr12 t11 t12 vss rppd w=0.5e-6 l=0.5e-6
xr13 t12 t13 vss rppd w=0.5e-6 l=0.5e-6
xr14 t13 t14 vss rppd w=0.5e-6 l=0.5e-6
xr15 t14 t15 vss rppd w=0.5e-6 l=0.5e-6
xr16 t15 t16 vss rppd w=0.5e-6 l=0.5e-6
xr17 t16 t17 vss rppd w=0.5e-6 l=0.5e-6
xr18 t17 t18 vss rppd w=0.5e-6 l=0.5e-6
xr19 t18 t19 vss rppd w=0.5e-6 l=0.5e-6
xr20 t19 t20 vss rppd w=0.5e-6 l=0.5e-6
xr21 t20 t21 vss rppd w=0.5e-6 l=0.5e-6
xr22 t21 t22 vss rppd w=0.5e-6 l=0.5e-6
xr23 t22 t23 vss rppd w=0.5e-6 l=0.5e-6
xr24 t23 t24 vss rppd w=0.5e-6 l=0.5e-6
xr25 t24 t25 vss rppd w=0.5e-6 l=0.5e-6
xr26 t25 t26 vss rppd w=0.5e-6 l=0.5e-6
xr27 t26 t27 vss rppd w=0.5e-6 l=0.5e-6
xr28 t27 t28 vss rppd w=0.5e-6 l=0.5e-6
xr29 t28 t29 vss rppd w=0.5e-6 l=0.5e-6
xr30 t29 t30 vss rppd w=0.5e-6 l=0.5e-6
xr31 t30 t31 vss rppd w=0.5e-6 l=0.5e-6
xr32 t31 t32 vss rppd w=0.5e-6 l=0.5e-6
xr33 t32 t33 vss rppd w=0.5e-6 l=0.5e-6
xr34 t33 t34 vss rppd w=0.5e-6 l=0.5e-6
xr35 t34 t35 vss rppd w=0.5e-6 l=0.5e-6
xr36 t35 t36 vss rppd w=0.5e-6 l=0.5e-6
xr37 t36 t37 vss rppd w=0.5e-6 l=0.5e-6
xr38 t37 t38 vss rppd w=0.5e-6 l=0.5e-6
xr39 t38 t39 vss rppd w=0.5e-6 l=0.5e-6
xr40 t39 t40 vss rppd w=0.5e-6 l=0.5e-6
xr41 t40 t41 vss rppd w=0.5e-6 l=0.5e-6
xr42 t41 t42 vss rppd w=0.5e-6 l=0.5e-6
xr43 t42 t43 vss rppd w=0.5e-6 l=0.5e-6
xr44 t43 t44 vss rppd w=0.5e-6 l=0.5e-6
xr45 t44 t45 vss rppd w=0.5e-6 l=0.5e-6
xr46 t45 t46 vss rppd w=0.5e-6 l=0.5e-6
xr47 t46 t47 vss rppd w=0.5e-6 l=0.5e-6
xr48 t47 t48 vss rppd w=0.5e-6 l=0.5e-6
xr49 t48 t49 vss rppd w=0.5e-6 l=0.5e-6
xr50 t49 t50 vss rppd w=0.5e-6 l=0.5e-6
xr51 t50 t51 vss rppd w=0.5e-6 l=0.5e-6
xr52 t51 t52 vss rppd w=0.5e-6 l=0.5e-6
xr53 t52 t53 vss rppd w=0.5e-6 l=0.5e-6
xr54 t53 t54 vss rppd w=0.5e-6 l=0.5e-6
xr55 t54 t55 vss rppd w=0.5e-6 l=0.5e-6
xr56 t55 t56 vss rppd w=0.5e-6 l=0.5e-6
xr57 t56 t57 vss rppd w=0.5e-6 l=0.5e-6
xr58 t57 t58 vss rppd w=0.5e-6 l=0.5e-6
xr59 t58 t59 vss rppd w=0.5e-6 l=0.5e-6
xr60 t59 t60 vss rppd w=0.5e-6 l=0.5e-6
xr61 t60 t61 vss rppd w=0.5e-6 l=0.5e-6
xr62 t61 t62 vss rppd w=0.5e-6 l=0.5e-6
xr63 t62 t63 vss rppd w=0.5e-6 l=0.5e-6
xr64 t63 t64 vss rppd w=0.5e-6 l=0.5e-6
xr65 t64 t65 vss rppd w=0.5e-6 l=0.5e-6
xr66 t65 t66 vss rppd w=0.5e-6 l=0.5e-6
xr67 t66 t67 vss rppd w=0.5e-6 l=0.5e-6
xr68 t67 t68 vss rppd w=0.5e-6 l=0.5e-6
xr69 t68 t69 vss rppd w=0.5e-6 l=0.5e-6
xr70 t69 t70 vss rppd w=0.5e-6 l=0.5e-6
xr71 t70 t71 vss rppd w=0.5e-6 l=0.5e-6
xr72 t71 t72 vss rppd w=0.5e-6 l=0.5e-6
xr73 t72 t73 vss rppd w=0.5e-6 l=0.5e-6
xr74 t73 t74 vss rppd w=0.5e-6 l=0.5e-6
xr75 t74 t75 vss rppd w=0.5e-6 l=0.5e-6
xr76 t75 t76 vss rppd w=0.5e-6 l=0.5e-6
xr77 t76 t77 vss rppd w=0.5e-6 l=0.5e-6
xr78 t77 t78 vss rppd w=0.5e-6 l=0.5e-6
xr79 t78 t79 vss rppd w=0.5e-6 l=0.5e-6
xr80 t79 t80 vss rppd w=0.5e-6 l=0.5e-6
xr81 t80 t81 vss rppd w=0.5e-6 l=0.5e-6
xr82 t81 t82 vss rppd w=0.5e-6 l=0.5e-6
xr83 t82 t83 vss rppd w=0.5e-6 l=0.5e-6
xr84 t83 t84 vss rppd w=0.5e-6 l=0.5e-6
xr85 t84 t85 vss rppd w=0.5e-6 l=0.5e-6
xr86 t85 t86 vss rppd w=0.5e-6 l=0.5e-6
xr87 t86 t87 vss rppd w=0.5e-6 l=0.5e-6
xr88 t87 t88 vss rppd w=0.5e-6 l=0.5e-6
xr89 t88 t89 vss rppd w=0.5e-6 l=0.5e-6
xr90 t89 t90 vss rppd w=0.5e-6 l=0.5e-6
xr91 t90 t91 vss rppd w=0.5e-6 l=0.5e-6
xr92 t91 t92 vss rppd w=0.5e-6 l=0.5e-6
xr93 t92 t93 vss rppd w=0.5e-6 l=0.5e-6
xr94 t93 t94 vss rppd w=0.5e-6 l=0.5e-6
xr95 t94 t95 vss rppd w=0.5e-6 l=0.5e-6
xr96 t95 t96 vss rppd w=0.5e-6 l=0.5e-6
xr97 t96 t97 vss rppd w=0.5e-6 l=0.5e-6
xr98 t97 t98 vss rppd w=0.5e-6 l=0.5e-6
xr99 t98 t99 vss rppd w=0.5e-6 l=0.5e-6
xr100 t99 t100 vss rppd w=0.5e-6 l=0.5e-6
xr101 t100 t101 vss rppd w=0.5e-6 l=0.5e-6
xr102 t101 t102 vss rppd w=0.5e-6 l=0.5e-6
xr103 t102 t103 vss rppd w=0.5e-6 l=0.5e-6
xr104 t103 t104 vss rppd w=0.5e-6 l=0.5e-6
xr105 t104 t105 vss rppd w=0.5e-6 l=0.5e-6
xr106 t105 t106 vss rppd w=0.5e-6 l=0.5e-6
xr107 t106 t107 vss rppd w=0.5e-6 l=0.5e-6
xr108 t107 t108 vss rppd w=0.5e-6 l=0.5e-6
xr109 t108 t109 vss rppd w=0.5e-6 l=0.5e-6
xr110 t109 t110 vss rppd w=0.5e-6 l=0.5e-6
xr111 t110 t111 vss rppd w=0.5e-6 l=0.5e-6
xr112 t111 t112 vss rppd w=0.5e-6 l=0.5e-6
xr113 t112 t113 vss rppd w=0.5e-6 l=0.5e-6
xr114 t113 t114 vss rppd w=0.5e-6 l=0.5e-6
xr115 t114 t115 vss rppd w=0.5e-6 l=0.5e-6
xr116 t115 t116 vss rppd w=0.5e-6 l=0.5e-6
xr117 t116 t117 vss rppd w=0.5e-6 l=0.5e-6
xr118 t117 t118 vss rppd w=0.5e-6 l=0.5e-6
xr119 t118 t119 vss rppd w=0.5e-6 l=0.5e-6
xr120 t119 t120 vss rppd w=0.5e-6 l=0.5e-6
xr121 t120 t121 vss rppd w=0.5e-6 l=0.5e-6
xr122 t121 t122 vss rppd w=0.5e-6 l=0.5e-6
xr123 t122 t123 vss rppd w=0.5e-6 l=0.5e-6
xr124 t123 t124 vss rppd w=0.5e-6 l=0.5e-6
xr125 t124 t125 vss rppd w=0.5e-6 l=0.5e-6
xr126 t125 t126 vss rppd w=0.5e-6 l=0.5e-6
xr127 t126 t127 vss rppd w=0.5e-6 l=0.5e-6
xr128 t127 t128 vss rppd w=0.5e-6 l=0.5e-6
xr129 t128 t129 vss rppd w=0.5e-6 l=0.5e-6
xr130 t129 t130 vss rppd w=0.5e-6 l=0.5e-6
xr131 t130 t131 vss rppd w=0.5e-6 l=0.5e-6
xr132 t131 t132 vss rppd w=0.5e-6 l=0.5e-6
xr133 t132 t133 vss rppd w=0.5e-6 l=0.5e-6
xr134 t133 t134 vss rppd w=0.5e-6 l=0.5e-6
xr135 t134 t135 vss rppd w=0.5e-6 l=0.5e-6
xr136 t135 t136 vss rppd w=0.5e-6 l=0.5e-6
xr137 t136 t137 vss rppd w=0.5e-6 l=0.5e-6
xr138 t137 t138 vss rppd w=0.5e-6 l=0.5e-6
xr139 t138 t139 vss rppd w=0.5e-6 l=0.5e-6
xr140 t139 t140 vss rppd w=0.5e-6 l=0.5e-6
xr141 t140 t141 vss rppd w=0.5e-6 l=0.5e-6
xr142 t141 t142 vss rppd w=0.5e-6 l=0.5e-6
xr143 t142 t143 vss rppd w=0.5e-6 l=0.5e-6
xr144 t143 t144 vss rppd w=0.5e-6 l=0.5e-6
xr145 t144 t145 vss rppd w=0.5e-6 l=0.5e-6
xr146 t145 t146 vss rppd w=0.5e-6 l=0.5e-6
xr147 t146 t147 vss rppd w=0.5e-6 l=0.5e-6
xr148 t147 t148 vss rppd w=0.5e-6 l=0.5e-6
xr149 t148 t149 vss rppd w=0.5e-6 l=0.5e-6
xr150 t149 t150 vss rppd w=0.5e-6 l=0.5e-6
xr151 t150 t151 vss rppd w=0.5e-6 l=0.5e-6
xr152 t151 t152 vss rppd w=0.5e-6 l=0.5e-6
xr153 t152 t153 vss rppd w=0.5e-6 l=0.5e-6
xr154 t153 t154 vss rppd w=0.5e-6 l=0.5e-6
xr155 t154 t155 vss rppd w=0.5e-6 l=0.5e-6
xr156 t155 t156 vss rppd w=0.5e-6 l=0.5e-6
xr157 t156 t157 vss rppd w=0.5e-6 l=0.5e-6
xr158 t157 t158 vss rppd w=0.5e-6 l=0.5e-6
xr159 t158 t159 vss rppd w=0.5e-6 l=0.5e-6
xr160 t159 t160 vss rppd w=0.5e-6 l=0.5e-6
xr161 t160 t161 vss rppd w=0.5e-6 l=0.5e-6
xr162 t161 t162 vss rppd w=0.5e-6 l=0.5e-6
xr163 t162 t163 vss rppd w=0.5e-6 l=0.5e-6
xr164 t163 t164 vss rppd w=0.5e-6 l=0.5e-6
xr165 t164 t165 vss rppd w=0.5e-6 l=0.5e-6
xr166 t165 t166 vss rppd w=0.5e-6 l=0.5e-6
xr167 t166 t167 vss rppd w=0.5e-6 l=0.5e-6
xr168 t167 t168 vss rppd w=0.5e-6 l=0.5e-6
xr169 t168 t169 vss rppd w=0.5e-6 l=0.5e-6
xr170 t169 t170 vss rppd w=0.5e-6 l=0.5e-6
xr171 t170 t171 vss rppd w=0.5e-6 l=0.5e-6
xr172 t171 t172 vss rppd w=0.5e-6 l=0.5e-6
xr173 t172 t173 vss rppd w=0.5e-6 l=0.5e-6
xr174 t173 t174 vss rppd w=0.5e-6 l=0.5e-6
xr175 t174 t175 vss rppd w=0.5e-6 l=0.5e-6
xr176 t175 t176 vss rppd w=0.5e-6 l=0.5e-6
xr177 t176 t177 vss rppd w=0.5e-6 l=0.5e-6
xr178 t177 t178 vss rppd w=0.5e-6 l=0.5e-6
xr179 t178 t179 vss rppd w=0.5e-6 l=0.5e-6
xr180 t179 t180 vss rppd w=0.5e-6 l=0.5e-6
xr181 t180 t181 vss rppd w=0.5e-6 l=0.5e-6
xr182 t181 t182 vss rppd w=0.5e-6 l=0.5e-6
xr183 t182 t183 vss rppd w=0.5e-6 l=0.5e-6
xr184 t183 t184 vss rppd w=0.5e-6 l=0.5e-6
xr185 t184 t185 vss rppd w=0.5e-6 l=0.5e-6
xr186 t185 t186 vss rppd w=0.5e-6 l=0.5e-6
xr187 t186 t187 vss rppd w=0.5e-6 l=0.5e-6
xr188 t187 t188 vss rppd w=0.5e-6 l=0.5e-6
xr189 t188 t189 vss rppd w=0.5e-6 l=0.5e-6
xr190 t189 t190 vss rppd w=0.5e-6 l=0.5e-6
xr191 t190 t191 vss rppd w=0.5e-6 l=0.5e-6
xr192 t191 t192 vss rppd w=0.5e-6 l=0.5e-6
xr193 t192 t193 vss rppd w=0.5e-6 l=0.5e-6
xr194 t193 t194 vss rppd w=0.5e-6 l=0.5e-6
xr195 t194 t195 vss rppd w=0.5e-6 l=0.5e-6
xr196 t195 t196 vss rppd w=0.5e-6 l=0.5e-6
xr197 t196 t197 vss rppd w=0.5e-6 l=0.5e-6
xr198 t197 t198 vss rppd w=0.5e-6 l=0.5e-6
xr199 t198 t199 vss rppd w=0.5e-6 l=0.5e-6
xr200 t199 t200 vss rppd w=0.5e-6 l=0.5e-6
xr201 t200 t201 vss rppd w=0.5e-6 l=0.5e-6
xr202 t201 t202 vss rppd w=0.5e-6 l=0.5e-6
xr203 t202 t203 vss rppd w=0.5e-6 l=0.5e-6
xr204 t203 t204 vss rppd w=0.5e-6 l=0.5e-6
xr205 t204 t205 vss rppd w=0.5e-6 l=0.5e-6
xr206 t205 t206 vss rppd w=0.5e-6 l=0.5e-6
xr207 t206 t207 vss rppd w=0.5e-6 l=0.5e-6
xr208 t207 t208 vss rppd w=0.5e-6 l=0.5e-6
xr209 t208 t209 vss rppd w=0.5e-6 l=0.5e-6
xr210 t209 t210 vss rppd w=0.5e-6 l=0.5e-6
xr211 t210 t211 vss rppd w=0.5e-6 l=0.5e-6
xr212 t211 t212 vss rppd w=0.5e-6 l=0.5e-6
xr213 t212 t213 vss rppd w=0.5e-6 l=0.5e-6
xr214 t213 t214 vss rppd w=0.5e-6 l=0.5e-6
xr215 t214 t215 vss rppd w=0.5e-6 l=0.5e-6
xr216 t215 t216 vss rppd w=0.5e-6 l=0.5e-6
xr217 t216 t217 vss rppd w=0.5e-6 l=0.5e-6
xr218 t217 t218 vss rppd w=0.5e-6 l=0.5e-6
xr219 t218 t219 vss rppd w=0.5e-6 l=0.5e-6
xr220 t219 t220 vss rppd w=0.5e-6 l=0.5e-6
xr221 t220 t221 vss rppd w=0.5e-6 l=0.5e-6
xr222 t221 t222 vss rppd w=0.5e-6 l=0.5e-6
xr223 t222 t223 vss rppd w=0.5e-6 l=0.5e-6
xr224 t223 t224 vss rppd w=0.5e-6 l=0.5e-6
xr225 t224 t225 vss rppd w=0.5e-6 l=0.5e-6
xr226 t225 t226 vss rppd w=0.5e-6 l=0.5e-6
xr227 t226 t227 vss rppd w=0.5e-6 l=0.5e-6
xr228 t227 t228 vss rppd w=0.5e-6 l=0.5e-6
xr229 t228 t229 vss rppd w=0.5e-6 l=0.5e-6
xr230 t229 t230 vss rppd w=0.5e-6 l=0.5e-6
xr231 t230 t231 vss rppd w=0.5e-6 l=0.5e-6
xr232 t231 t232 vss rppd w=0.5e-6 l=0.5e-6
xr233 t232 t233 vss rppd w=0.5e-6 l=0.5e-6
xr234 t233 t234 vss rppd w=0.5e-6 l=0.5e-6
xr235 t234 t235 vss rppd w=0.5e-6 l=0.5e-6
xr236 t235 t236 vss rppd w=0.5e-6 l=0.5e-6
xr237 t236 t237 vss rppd w=0.5e-6 l=0.5e-6
xr238 t237 t238 vss rppd w=0.5e-6 l=0.5e-6
xr239 t238 t239 vss rppd w=0.5e-6 l=0.5e-6
xr240 t239 t240 vss rppd w=0.5e-6 l=0.5e-6
xr241 t240 t241 vss rppd w=0.5e-6 l=0.5e-6
xr242 t241 t242 vss rppd w=0.5e-6 l=0.5e-6
xr243 t242 t243 vss rppd w=0.5e-6 l=0.5e-6
xr244 t243 t244 vss rppd w=0.5e-6 l=0.5e-6
xr245 t244 t245 vss rppd w=0.5e-6 l=0.5e-6
xr246 t245 t246 vss rppd w=0.5e-6 l=0.5e-6
xr247 t246 t247 vss rppd w=0.5e-6 l=0.5e-6
xr248 t247 t248 vss rppd w=0.5e-6 l=0.5e-6
xr249 t248 t249 vss rppd w=0.5e-6 l=0.5e-6
xr250 t249 t250 vss rppd w=0.5e-6 l=0.5e-6
xr251 t250 t251 vss rppd w=0.5e-6 l=0.5e-6
xr252 t251 t252 vss rppd w=0.5e-6 l=0.5e-6
xr253 t252 t253 vss rppd w=0.5e-6 l=0.5e-6
xr254 t253 t254 vss rppd w=0.5e-6 l=0.5e-6
xr255 t254 t255 vss rppd w=0.5e-6 l=0.5e-6
xr256 t255 top vss rppd w=0.5e-6 l=0.5e-6

* zero string, with both ends at vss and no current
* vz takes the same tap as vsk, so both see the same source resistance at every code. the closing
* wordlines pull equal charge from both bitlines of a column, and the dips it makes stay common-mode.
* above the last tap one long resistor stands for the other units, since only its value matters here
* no table applies to rppd
xz1 vss z1 vss rppd w=0.5e-6 l=0.5e-6
xz2 z1 z2 vss rppd w=0.5e-6 l=0.5e-6
xz3 z2 z3 vss rppd w=0.5e-6 l=0.5e-6
xz4 z3 z4 vss rppd w=0.5e-6 l=0.5e-6
xz5 z4 z5 vss rppd w=0.5e-6 l=0.5e-6
xz6 z5 z6 vss rppd w=0.5e-6 l=0.5e-6
xz7 z6 z7 vss rppd w=0.5e-6 l=0.5e-6
xz8 z7 z8 vss rppd w=0.5e-6 l=0.5e-6
xz9 z8 z9 vss rppd w=0.5e-6 l=0.5e-6
xz10 z9 z10 vss rppd w=0.5e-6 l=0.5e-6
xz11 z10 z11 vss rppd w=0.5e-6 l=0.5e-6
xz12 z11 z12 vss rppd w=0.5e-6 l=0.5e-6
xz13 z12 z13 vss rppd w=0.5e-6 l=0.5e-6
xz14 z13 z14 vss rppd w=0.5e-6 l=0.5e-6
xz15 z14 z15 vss rppd w=0.5e-6 l=0.5e-6
xz16 z15 z16 vss rppd w=0.5e-6 l=0.5e-6
xztail z16 vss vss rppd w=0.5e-6 l=186e-6

* tap switches, code c puts tap c+1 on vsk
* no dc current flows through a tap switch, so its size only sets the settling into 0.5 pf (about 4 ns time constant at code 15)
* 191.4 uA at full drive (id_extra_tt, 107.8 at ss)
xtap0 vsk sel0 t1 vss sg13_lv_nmos w=0.5u l=0.13u
xtap1 vsk sel1 t2 vss sg13_lv_nmos w=0.5u l=0.13u
xtap2 vsk sel2 t3 vss sg13_lv_nmos w=0.5u l=0.13u
xtap3 vsk sel3 t4 vss sg13_lv_nmos w=0.5u l=0.13u
xtap4 vsk sel4 t5 vss sg13_lv_nmos w=0.5u l=0.13u
xtap5 vsk sel5 t6 vss sg13_lv_nmos w=0.5u l=0.13u
xtap6 vsk sel6 t7 vss sg13_lv_nmos w=0.5u l=0.13u
xtap7 vsk sel7 t8 vss sg13_lv_nmos w=0.5u l=0.13u
xtap8 vsk sel8 t9 vss sg13_lv_nmos w=0.5u l=0.13u
xtap9 vsk sel9 t10 vss sg13_lv_nmos w=0.5u l=0.13u
xtap10 vsk sel10 t11 vss sg13_lv_nmos w=0.5u l=0.13u
xtap11 vsk sel11 t12 vss sg13_lv_nmos w=0.5u l=0.13u
xtap12 vsk sel12 t13 vss sg13_lv_nmos w=0.5u l=0.13u
xtap13 vsk sel13 t14 vss sg13_lv_nmos w=0.5u l=0.13u
xtap14 vsk sel14 t15 vss sg13_lv_nmos w=0.5u l=0.13u
xtap15 vsk sel15 t16 vss sg13_lv_nmos w=0.5u l=0.13u
* twins on the zero string, the same 191.4 uA (id_extra_tt)
xztap0 vz sel0 z1 vss sg13_lv_nmos w=0.5u l=0.13u
xztap1 vz sel1 z2 vss sg13_lv_nmos w=0.5u l=0.13u
xztap2 vz sel2 z3 vss sg13_lv_nmos w=0.5u l=0.13u
xztap3 vz sel3 z4 vss sg13_lv_nmos w=0.5u l=0.13u
xztap4 vz sel4 z5 vss sg13_lv_nmos w=0.5u l=0.13u
xztap5 vz sel5 z6 vss sg13_lv_nmos w=0.5u l=0.13u
xztap6 vz sel6 z7 vss sg13_lv_nmos w=0.5u l=0.13u
xztap7 vz sel7 z8 vss sg13_lv_nmos w=0.5u l=0.13u
xztap8 vz sel8 z9 vss sg13_lv_nmos w=0.5u l=0.13u
xztap9 vz sel9 z10 vss sg13_lv_nmos w=0.5u l=0.13u
xztap10 vz sel10 z11 vss sg13_lv_nmos w=0.5u l=0.13u
xztap11 vz sel11 z12 vss sg13_lv_nmos w=0.5u l=0.13u
xztap12 vz sel12 z13 vss sg13_lv_nmos w=0.5u l=0.13u
xztap13 vz sel13 z14 vss sg13_lv_nmos w=0.5u l=0.13u
xztap14 vz sel14 z15 vss sg13_lv_nmos w=0.5u l=0.13u
xztap15 vz sel15 z16 vss sg13_lv_nmos w=0.5u l=0.13u
* twin of the vsk pull-down, holds vz at vss while the string is off, 116.9 uA (id_tt)
xvzoff vz en_b vss vss sg13_lv_nmos w=0.3u l=0.13u
* estimated wire
cvsk vsk vss 20f
* estimated wire
cvz vz vss 20f

* static decode at minimum size, since a code has 40 ns to settle

* code complements
* 64.4 uA up and 82.2 uA down (id_tt)
xb0p skew0_b skew0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xb0n skew0_b skew0 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb1p skew1_b skew1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xb1n skew1_b skew1 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb2p skew2_b skew2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xb2n skew2_b skew2 vss vss sg13_lv_nmos w=0.15u l=0.13u
xb3p skew3_b skew3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xb3n skew3_b skew3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* low predecode, gated by ref_en so that every tap switch opens while the string is off
* nand3 stacks at 3x the inverter width, 60.7 uA down the stack (id_stack_tt, 33.0 at ss) against the
* inverter's 82.2 uA, and 64.4 uA up for each pmos (id_tt)
xla0p low0_b ref_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlb0p low0_b skew1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlc0p low0_b skew0_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xla0n low0_b ref_en low0_x vss sg13_lv_nmos w=0.45u l=0.13u
xlb0n low0_x skew1_b low0_y vss sg13_lv_nmos w=0.45u l=0.13u
xlc0n low0_y skew0_b vss vss sg13_lv_nmos w=0.45u l=0.13u
xli0p low0 low0_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xli0n low0 low0_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xla1p low1_b ref_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlb1p low1_b skew1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlc1p low1_b skew0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xla1n low1_b ref_en low1_x vss sg13_lv_nmos w=0.45u l=0.13u
xlb1n low1_x skew1_b low1_y vss sg13_lv_nmos w=0.45u l=0.13u
xlc1n low1_y skew0 vss vss sg13_lv_nmos w=0.45u l=0.13u
xli1p low1 low1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xli1n low1 low1_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xla2p low2_b ref_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlb2p low2_b skew1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlc2p low2_b skew0_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xla2n low2_b ref_en low2_x vss sg13_lv_nmos w=0.45u l=0.13u
xlb2n low2_x skew1 low2_y vss sg13_lv_nmos w=0.45u l=0.13u
xlc2n low2_y skew0_b vss vss sg13_lv_nmos w=0.45u l=0.13u
xli2p low2 low2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xli2n low2 low2_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xla3p low3_b ref_en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlb3p low3_b skew1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xlc3p low3_b skew0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xla3n low3_b ref_en low3_x vss sg13_lv_nmos w=0.45u l=0.13u
xlb3n low3_x skew1 low3_y vss sg13_lv_nmos w=0.45u l=0.13u
xlc3n low3_y skew0 vss vss sg13_lv_nmos w=0.45u l=0.13u
xli3p low3 low3_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xli3n low3 low3_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* high predecode
* nand2 stacks at 2x the inverter width, 60.9 uA down the stack (id_stack_tt, 32.8 at ss) against the
* inverter's 82.2 uA, and 64.4 uA up for each pmos (id_tt)
xha0p high0_b skew3_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhb0p high0_b skew2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xha0n high0_b skew3_b high0_x vss sg13_lv_nmos w=0.3u l=0.13u
xhb0n high0_x skew2_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xhi0p high0 high0_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi0n high0 high0_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xha1p high1_b skew3_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhb1p high1_b skew2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xha1n high1_b skew3_b high1_x vss sg13_lv_nmos w=0.3u l=0.13u
xhb1n high1_x skew2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xhi1p high1 high1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi1n high1 high1_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xha2p high2_b skew3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhb2p high2_b skew2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xha2n high2_b skew3 high2_x vss sg13_lv_nmos w=0.3u l=0.13u
xhb2n high2_x skew2_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xhi2p high2 high2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi2n high2 high2_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xha3p high3_b skew3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhb3p high3_b skew2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xha3n high3_b skew3 high3_x vss sg13_lv_nmos w=0.3u l=0.13u
xhb3n high3_x skew2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xhi3p high3 high3_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xhi3n high3 high3_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* tap selects
* nand2 stacks at 2x the inverter width, 60.9 uA down the stack (id_stack_tt, 32.8 at ss) against the
* inverter's 82.2 uA, and 64.4 uA up for each pmos (id_tt)
xsa0p sel0_b low0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb0p sel0_b high0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa0n sel0_b low0 sel0_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb0n sel0_x high0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi0p sel0 sel0_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi0n sel0 sel0_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa1p sel1_b low1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb1p sel1_b high0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa1n sel1_b low1 sel1_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb1n sel1_x high0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi1p sel1 sel1_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi1n sel1 sel1_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa2p sel2_b low2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb2p sel2_b high0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa2n sel2_b low2 sel2_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb2n sel2_x high0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi2p sel2 sel2_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi2n sel2 sel2_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa3p sel3_b low3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb3p sel3_b high0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa3n sel3_b low3 sel3_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb3n sel3_x high0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi3p sel3 sel3_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi3n sel3 sel3_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa4p sel4_b low0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb4p sel4_b high1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa4n sel4_b low0 sel4_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb4n sel4_x high1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi4p sel4 sel4_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi4n sel4 sel4_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa5p sel5_b low1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb5p sel5_b high1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa5n sel5_b low1 sel5_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb5n sel5_x high1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi5p sel5 sel5_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi5n sel5 sel5_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa6p sel6_b low2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb6p sel6_b high1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa6n sel6_b low2 sel6_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb6n sel6_x high1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi6p sel6 sel6_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi6n sel6 sel6_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa7p sel7_b low3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb7p sel7_b high1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa7n sel7_b low3 sel7_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb7n sel7_x high1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi7p sel7 sel7_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi7n sel7 sel7_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa8p sel8_b low0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb8p sel8_b high2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa8n sel8_b low0 sel8_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb8n sel8_x high2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi8p sel8 sel8_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi8n sel8 sel8_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa9p sel9_b low1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb9p sel9_b high2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa9n sel9_b low1 sel9_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb9n sel9_x high2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi9p sel9 sel9_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi9n sel9 sel9_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa10p sel10_b low2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb10p sel10_b high2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa10n sel10_b low2 sel10_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb10n sel10_x high2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi10p sel10 sel10_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi10n sel10 sel10_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa11p sel11_b low3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb11p sel11_b high2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa11n sel11_b low3 sel11_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb11n sel11_x high2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi11p sel11 sel11_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi11n sel11 sel11_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa12p sel12_b low0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb12p sel12_b high3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa12n sel12_b low0 sel12_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb12n sel12_x high3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi12p sel12 sel12_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi12n sel12 sel12_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa13p sel13_b low1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb13p sel13_b high3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa13n sel13_b low1 sel13_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb13n sel13_x high3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi13p sel13 sel13_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi13n sel13 sel13_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa14p sel14_b low2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb14p sel14_b high3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa14n sel14_b low2 sel14_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb14n sel14_x high3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi14p sel14 sel14_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi14n sel14 sel14_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xsa15p sel15_b low3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsb15p sel15_b high3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsa15n sel15_b low3 sel15_x vss sg13_lv_nmos w=0.3u l=0.13u
xsb15n sel15_x high3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xsi15p sel15 sel15_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xsi15n sel15 sel15_b vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends
