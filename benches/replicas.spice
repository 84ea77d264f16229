* load and cascode replicas for the saturation margins

* Each replica has the L and finger width of its device in gs_stage1. The deck sets its
* terminals to the device's own after the operating point, so its vdsat is the device's.
vrl_s rl_s 0 0
vrl_g rl_g 0 0
vrl_d rl_d 0 0
vrl_b rl_b 0 0
xrl rl_d rl_g rl_s rl_b sky130_fd_pr__pfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
vrc_s rc_s 0 0
vrc_g rc_g 0 0
vrc_d rc_d 0 0
vrc_b rc_b 0 0
xrc rc_d rc_g rc_s rc_b sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
