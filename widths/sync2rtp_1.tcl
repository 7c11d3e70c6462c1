# sync2rtp_1 widths, both stages, um, as dfrtp_1's; lvt 1 draws the master pair's nFET as nfet_01v8_lvt
mn 1.36 mp 1.33 fb 1.02 fbp 0.655 lvt 0 smn 1.36 smp 0.99 kn 0.68 kp 0.65
