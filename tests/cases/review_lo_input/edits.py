"""Each diagnostic netlist of the review, as edits of lo_input_core.inc (the reviewed plan).

run.py writes each one into build/review_input before it runs a case that includes it.
Each edit is (lines of lo_input_core.inc, the lines that replace them)."""

EDITS = {'diag_idealsink.inc': [('Vcc vcc 0 {vcc}', 'Vcc vcc 0 dc {vcc} sin({vcc} {10m*kvcc} 200e6)'),
                        ('Vsp sp 0 dc 0 ac 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 ac 0 sin(0 {-vamp} {flo})',
                         'Vsp sp 0 dc 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 sin(0 {-vamp} {flo})'),
                        ('Vvb vbin 0 {vb}', 'Vvb vbin 0 dc {vb} sin({vb} {10m*kfeed} 200e6)'),
                        ('xmsp sdp vsg 0 0 sg13_lv_nmos w=888u l=1.5u ng=74\n'
                         'xmsn sdn vsg 0 0 sg13_lv_nmos w=888u l=1.5u ng=74',
                         'Isp sdp 0 5.78m\nIsn sdn 0 5.78m')],
 'diag_idealtail.inc': [('Vcc vcc 0 {vcc}', 'Vcc vcc 0 dc {vcc} sin({vcc} {10m*kvcc} 200e6)'),
                        ('Vsp sp 0 dc 0 ac 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 ac 0 sin(0 {-vamp} {flo})',
                         'Vsp sp 0 dc 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 sin(0 {-vamp} {flo})'),
                        ('Vvb vbin 0 {vb}', 'Vvb vbin 0 dc {vb} sin({vb} {10m*kfeed} 200e6)'),
                        ('xmt td vtail 0 0 sg13_lv_nmos w=832u l=2u ng=64', 'It td 0 4.31m')],
 'diag_lbase.inc': [('* followers, six Nx=1 a side\n'
                     'xf1 vcc cp ope 0 npn13G2 Nx=1\n'
                     'xf2 vcc cp ope 0 npn13G2 Nx=1\n'
                     'xf3 vcc cp ope 0 npn13G2 Nx=1\n'
                     'xf4 vcc cp ope 0 npn13G2 Nx=1\n'
                     'xf5 vcc cp ope 0 npn13G2 Nx=1\n'
                     'xf6 vcc cp ope 0 npn13G2 Nx=1\n'
                     'xg1 vcc cn one 0 npn13G2 Nx=1\n'
                     'xg2 vcc cn one 0 npn13G2 Nx=1\n'
                     'xg3 vcc cn one 0 npn13G2 Nx=1\n'
                     'xg4 vcc cn one 0 npn13G2 Nx=1\n'
                     'xg5 vcc cn one 0 npn13G2 Nx=1\n'
                     'xg6 vcc cn one 0 npn13G2 Nx=1',
                     '* followers, six Nx=1 a side, base route inductance (diagnostic)\n'
                     'Lbp cp cpb {lbase}\n'
                     'Lbn cn cnb {lbase}\n'
                     'xf1 vcc cpb ope 0 npn13G2 Nx=1\n'
                     'xf2 vcc cpb ope 0 npn13G2 Nx=1\n'
                     'xf3 vcc cpb ope 0 npn13G2 Nx=1\n'
                     'xf4 vcc cpb ope 0 npn13G2 Nx=1\n'
                     'xf5 vcc cpb ope 0 npn13G2 Nx=1\n'
                     'xf6 vcc cpb ope 0 npn13G2 Nx=1\n'
                     'xg1 vcc cnb one 0 npn13G2 Nx=1\n'
                     'xg2 vcc cnb one 0 npn13G2 Nx=1\n'
                     'xg3 vcc cnb one 0 npn13G2 Nx=1\n'
                     'xg4 vcc cnb one 0 npn13G2 Nx=1\n'
                     'xg5 vcc cnb one 0 npn13G2 Nx=1\n'
                     'xg6 vcc cnb one 0 npn13G2 Nx=1')],
 'diag_nogatefilter.inc': [('Vcc vcc 0 {vcc}', 'Vcc vcc 0 dc {vcc} sin({vcc} {10m*kvcc} 200e6)'),
                           ('xrsg vtail vsg 0 rppd w=1u l=77.6u\nxcsg vsg 0 cap_cmim w=115u l=115u',
                            'Rsg vtail vsg 1\n'),
                           ('Vsp sp 0 dc 0 ac 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 ac 0 sin(0 {-vamp} {flo})',
                            'Vsp sp 0 dc 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 sin(0 {-vamp} {flo})'),
                           ('Vvb vbin 0 {vb}', 'Vvb vbin 0 dc {vb} sin({vb} {10m*kfeed} 200e6)')],
 'diag_nopad.inc': [('Cpp pinp 0 20f\nCpn pinn 0 20f', 'Cpp pinp 0 1a\nCpn pinn 0 1a')],
 'diag_tail3.6.inc': [('Vsp sp 0 dc 0 ac 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 ac 0 sin(0 {-vamp} {flo})',
                       'Vsp sp 0 dc 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 sin(0 {-vamp} {flo})'),
                      ('xmt td vtail 0 0 sg13_lv_nmos w=832u l=2u ng=64', 'It td 0 3.6m')],
 'diag_tail4.31.inc': [('Vsp sp 0 dc 0 ac 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 ac 0 sin(0 {-vamp} {flo})',
                        'Vsp sp 0 dc 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 sin(0 {-vamp} {flo})'),
                       ('xmt td vtail 0 0 sg13_lv_nmos w=832u l=2u ng=64', 'It td 0 4.31m')],
 'diag_tail5.13.inc': [('Vsp sp 0 dc 0 ac 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 ac 0 sin(0 {-vamp} {flo})',
                        'Vsp sp 0 dc 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 sin(0 {-vamp} {flo})'),
                       ('xmt td vtail 0 0 sg13_lv_nmos w=832u l=2u ng=64', 'It td 0 5.13m')],
 'diag_tail6.0.inc': [('Vsp sp 0 dc 0 ac 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 ac 0 sin(0 {-vamp} {flo})',
                       'Vsp sp 0 dc 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 sin(0 {-vamp} {flo})'),
                      ('xmt td vtail 0 0 sg13_lv_nmos w=832u l=2u ng=64', 'It td 0 6.0m')],
 'lo_input_core_pwl.inc': [('Vcc vcc 0 {vcc}\nIref vcc vtref 100u',
                            'Vcc vcc 0 pwl(0 0 10n {vcc})\nIref vcc vtref pwl(0 0 10n 100u)'),
                           ('Vsp sp 0 dc 0 ac 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 ac 0 sin(0 {-vamp} {flo})',
                            'Vsp sp 0 dc 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 sin(0 {-vamp} {flo})'),
                           ('Vvb vbin 0 {vb}', 'Vvb vbin 0 pwl(0 0 10n {vb})')],
 'lo_input_core_ripple.inc': [('Vcc vcc 0 {vcc}', 'Vcc vcc 0 dc {vcc} sin({vcc} {10m*kvcc} 200e6)'),
                              ('Vsp sp 0 dc 0 ac 0 sin(0 {vamp} {flo})\n'
                               'Vsn sn 0 dc 0 ac 0 sin(0 {-vamp} {flo})',
                               'Vsp sp 0 dc 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 sin(0 {-vamp} {flo})'),
                              ('Vvb vbin 0 {vb}', 'Vvb vbin 0 dc {vb} sin({vb} {10m*kfeed} 200e6)')],
 'lo_input_core_tailprobe.inc': [('Vsp sp 0 dc 0 ac 0 sin(0 {vamp} {flo})\n'
                                  'Vsn sn 0 dc 0 ac 0 sin(0 {-vamp} {flo})',
                                  'Vsp sp 0 dc 0 sin(0 {vamp} {flo})\nVsn sn 0 dc 0 sin(0 {-vamp} {flo})'),
                                 ('xmt td vtail 0 0 sg13_lv_nmos w=832u l=2u ng=64',
                                  'Vtp td tdd 0\nxmt tdd vtail 0 0 sg13_lv_nmos w=832u l=2u ng=64')]}
