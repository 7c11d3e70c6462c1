# sync2rtp_1 widths with the master pair's nFET in lvt, a committed vector for tests/vector.test
mn 0.52 mp 0.84 fb 0.42 fbp 0.65 lvt 1 smn 0.52 smp 0.84 kn 0.52 kp 0.65
