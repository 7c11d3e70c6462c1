# Vectors at which both flops are drawn and signed off by study/loop_widths/signoff.sh, a label and the widths it changes
# every width at its least, with lvt 0 and with lvt 1 (mn at the lvt model's 0.42 um)
least {mn 0.36 mp 0.42 fb 0.36 fbp 0.42 lvt 0 smn 0.36 smp 0.42 kn 0.36 kp 0.42}
least_lvt {mn 0.42 mp 0.42 fb 0.36 fbp 0.42 lvt 1 smn 0.36 smp 0.42 kn 0.36 kp 0.42}
# every width at its widest, with lvt 0 and with lvt 1 (mn at its lvt limit)
widest {mn 1.36 mp 1.33 fb 1.02 fbp 0.655 lvt 0 smn 1.36 smp 0.99 kn 0.68 kp 0.65}
widest_lvt {mn 1.005 mp 1.33 fb 1.02 fbp 0.655 lvt 1 smn 1.36 smp 0.99 kn 0.68 kp 0.65}
# wide pFETs with narrow nFETs in the master and the reverse in the slave, then the other way round
mix_a {mn 0.36 mp 1.33 fb 1.02 fbp 0.42 lvt 0 smn 1.36 smp 0.42 kn 0.68 kp 0.42}
mix_b {mn 0.72 mp 0.42 fb 0.36 fbp 0.655 lvt 1 smn 0.36 smp 0.99 kn 0.36 kp 0.65}
# the user's call of the plan over the committed vector
user {mn 0.52 mp 0.84 fb 0.36}
