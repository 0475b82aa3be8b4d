* alpha: PPF ratio gm7/gm3 of each half of the load, normal operation at zero input
.include benches/closed_loop.spice
.include benches/normal_mode.spice

* The probes name schematic devices, so this deck runs with --schematic only.
.control
set num_threads=1
op
let gm3 = @m.xdut.xota.xm3_1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm3_2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm3_3.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm3_4.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm3_5.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm7 = @m.xdut.xota.xm7_1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm7_2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm7_3.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm4 = @m.xdut.xota.xm4_1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm4_2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm4_3.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm4_4.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm4_5.msky130_fd_pr__pfet_01v8_lvt[gm]
let gm8 = @m.xdut.xota.xm8_1.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm8_2.msky130_fd_pr__pfet_01v8_lvt[gm] + @m.xdut.xota.xm8_3.msky130_fd_pr__pfet_01v8_lvt[gm]
let alpha_p = gm7 / gm3
let alpha_n = gm8 / gm4
print alpha_p alpha_n
.endc
