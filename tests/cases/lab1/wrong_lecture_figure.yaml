# Planted wrong answer: the student copied the lecture's 12-bit, 0.5 V entry (2.4 pF); the right value is
# about 3.3 pF. The c_min_b12_vfs0.5 row must fail.
c_min_b8_vfs1: 0.003257
c_min_b8_vfs0.5: 0.01303
c_min_b12_vfs1: 0.8339
c_min_b12_vfs0.5: 2.4
c_min_b14_vfs1: 13.34
c_min_b14_vfs0.5: 53.37
c_min_b16_vfs1: 213.5
c_min_b16_vfs0.5: 853.9
c_min_b20_vfs1: 54650.0
c_min_b20_vfs0.5: 218600.0
c_min_b10_vfs2: 0.01303
jitter_bound_b12_fs1mhz: 77.71
jitter_bound_b16_fs20mhz: 0.2429
jitter_bound_b12_fs1ghz: 0.07771
jitter_bound_b10_fs10mhz: 31.08
