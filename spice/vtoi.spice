* the loop's sense input is a port of its own, joined to replica one level up, so that a
* testbench can break the loop on the drawn cell
.subckt vtoi vref sense replica nbias pbias dacn dacp vdd vss

* error amplifier, one bias unit of tail
xtail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin_ref drive vref tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin_sense mirror sense tail vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload_diode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xload_out drive mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pass device, 25 nA into the replica, lvt to keep its gate above the amplifier's tail at slow
xpass1 replica drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpass2 replica drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation, the resistor moves the right-half-plane zero out of band
xmiller drive zero sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* zero resistor, one dac unit folded as drawn into eight series segments of 33.9 um
* resistor segments typed by dac_units.py
xzero_1 zero zero_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xzero_2 zero_1 zero_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xzero_3 zero_2 zero_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xzero_4 zero_3 zero_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xzero_5 zero_4 zero_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xzero_6 zero_5 zero_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xzero_7 zero_6 zero_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xzero_8 zero_7 replica vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9

* replica, 20 units of the dac resistor in 160 segments as drawn
xr_1 replica r_1 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_2 r_1 r_2 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_3 r_2 r_3 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_4 r_3 r_4 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_5 r_4 r_5 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_6 r_5 r_6 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_7 r_6 r_7 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_8 r_7 r_8 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_9 r_8 r_9 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_10 r_9 r_10 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_11 r_10 r_11 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_12 r_11 r_12 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_13 r_12 r_13 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_14 r_13 r_14 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_15 r_14 r_15 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_16 r_15 r_16 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_17 r_16 r_17 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_18 r_17 r_18 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_19 r_18 r_19 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_20 r_19 r_20 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_21 r_20 r_21 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_22 r_21 r_22 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_23 r_22 r_23 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_24 r_23 r_24 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_25 r_24 r_25 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_26 r_25 r_26 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_27 r_26 r_27 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_28 r_27 r_28 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_29 r_28 r_29 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_30 r_29 r_30 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_31 r_30 r_31 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_32 r_31 r_32 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_33 r_32 r_33 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_34 r_33 r_34 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_35 r_34 r_35 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_36 r_35 r_36 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_37 r_36 r_37 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_38 r_37 r_38 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_39 r_38 r_39 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_40 r_39 r_40 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_41 r_40 r_41 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_42 r_41 r_42 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_43 r_42 r_43 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_44 r_43 r_44 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_45 r_44 r_45 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_46 r_45 r_46 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_47 r_46 r_47 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_48 r_47 r_48 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_49 r_48 r_49 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_50 r_49 r_50 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_51 r_50 r_51 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_52 r_51 r_52 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_53 r_52 r_53 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_54 r_53 r_54 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_55 r_54 r_55 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_56 r_55 r_56 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_57 r_56 r_57 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_58 r_57 r_58 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_59 r_58 r_59 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_60 r_59 r_60 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_61 r_60 r_61 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_62 r_61 r_62 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_63 r_62 r_63 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_64 r_63 r_64 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_65 r_64 r_65 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_66 r_65 r_66 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_67 r_66 r_67 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_68 r_67 r_68 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_69 r_68 r_69 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_70 r_69 r_70 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_71 r_70 r_71 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_72 r_71 r_72 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_73 r_72 r_73 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_74 r_73 r_74 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_75 r_74 r_75 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_76 r_75 r_76 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_77 r_76 r_77 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_78 r_77 r_78 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_79 r_78 r_79 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_80 r_79 r_80 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_81 r_80 r_81 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_82 r_81 r_82 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_83 r_82 r_83 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_84 r_83 r_84 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_85 r_84 r_85 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_86 r_85 r_86 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_87 r_86 r_87 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_88 r_87 r_88 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_89 r_88 r_89 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_90 r_89 r_90 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_91 r_90 r_91 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_92 r_91 r_92 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_93 r_92 r_93 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_94 r_93 r_94 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_95 r_94 r_95 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_96 r_95 r_96 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_97 r_96 r_97 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_98 r_97 r_98 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_99 r_98 r_99 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_100 r_99 r_100 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_101 r_100 r_101 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_102 r_101 r_102 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_103 r_102 r_103 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_104 r_103 r_104 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_105 r_104 r_105 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_106 r_105 r_106 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_107 r_106 r_107 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_108 r_107 r_108 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_109 r_108 r_109 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_110 r_109 r_110 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_111 r_110 r_111 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_112 r_111 r_112 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_113 r_112 r_113 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_114 r_113 r_114 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_115 r_114 r_115 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_116 r_115 r_116 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_117 r_116 r_117 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_118 r_117 r_118 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_119 r_118 r_119 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_120 r_119 r_120 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_121 r_120 r_121 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_122 r_121 r_122 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_123 r_122 r_123 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_124 r_123 r_124 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_125 r_124 r_125 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_126 r_125 r_126 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_127 r_126 r_127 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_128 r_127 r_128 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_129 r_128 r_129 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_130 r_129 r_130 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_131 r_130 r_131 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_132 r_131 r_132 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_133 r_132 r_133 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_134 r_133 r_134 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_135 r_134 r_135 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_136 r_135 r_136 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_137 r_136 r_137 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_138 r_137 r_138 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_139 r_138 r_139 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_140 r_139 r_140 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_141 r_140 r_141 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_142 r_141 r_142 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_143 r_142 r_143 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_144 r_143 r_144 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_145 r_144 r_145 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_146 r_145 r_146 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_147 r_146 r_147 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_148 r_147 r_148 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_149 r_148 r_149 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_150 r_149 r_150 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_151 r_150 r_151 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_152 r_151 r_152 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_153 r_152 r_153 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_154 r_153 r_154 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_155 r_154 r_155 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_156 r_155 r_156 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_157 r_156 r_157 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_158 r_157 r_158 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_159 r_158 r_159 vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9
xr_160 r_159 vss vss sky130_fd_pr__res_xhigh_po_0p35 l=33.9

* sink reference, half the replica current into 8 dac units
xcopy dacn drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* unit rows typed by dac_units.py, one mismatch draw each
xsink_diode_1 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_2 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_3 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_4 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_5 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_6 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_7 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_diode_8 dacn dacn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* source reference, 16 dac units
* A flood bit kicks dacn through the gate-drain capacitance of its units, and dacn recovers with
* about 10 us. The copy rows take their gates from a diode of their own so that dacp stays still.
* one pass unit, half the replica current as in xcopy
xcopy_source copyn drive vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight units as on dacn
xcopy_diode_1 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_2 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_3 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_4 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_5 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_6 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_7 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcopy_diode_8 copyn copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 16 units for the full replica current, because the ebb dac gates start near vdd after power-up
* and slew down at this current, settling within 150 us of the supply ramp
xsink_copy_1 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_2 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_3 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_4 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_5 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_6 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_7 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_8 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_9 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_10 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_11 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_12 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_13 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_14 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_15 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsink_copy_16 dacp copyn vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsource_diode_1 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_2 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_3 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_4 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_5 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_6 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_7 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_8 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_9 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_10 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_11 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_12 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_13 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_14 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_15 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsource_diode_16 dacp dacp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends vtoi
