# corner table and deck generator
import sys, subprocess, os
CORNERS = {
 'tt':         ('mos_tt','hbt_typ','res_typ','cap_typ',1.50, 27),
 'slow_cold':  ('mos_ss','hbt_wcs','res_bcs','cap_bcs',1.43,-20),
 'fast_hot':   ('mos_ff','hbt_bcs','res_wcs','cap_wcs',1.58, 85),
 'fast_hot_lv':('mos_ff','hbt_bcs','res_wcs','cap_wcs',1.43, 85),
 'ss_hot_xp':  ('mos_ss','hbt_wcs','res_wcs','cap_wcs',1.43, 85),
 'ff_cold_xp': ('mos_ff','hbt_bcs','res_bcs','cap_bcs',1.58,-20),
}
M=os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2/libs.tech/ngspice/models')
def libs(c):
    mos,hbt,res,cap,v,t=CORNERS[c]
    return (f".lib {M}/cornerMOSlv.lib {mos}\n.lib {M}/cornerHBT.lib {hbt}\n"
            f".lib {M}/cornerRES.lib {res}\n.lib {M}/cornerCAP.lib {cap}\n"
            f".param vcc={v}\n.temp {t}\n.options temp={t}\n")
def make(template, name, corner):
    txt=open(template).read().replace('*CORNER*', libs(corner)).replace('@CORNER@',corner)
    fn=f"{name}_{corner}.cir"; open(fn,'w').write(txt); return fn
if __name__=='__main__':
    tpl=sys.argv[1]; name=sys.argv[2]; cs=sys.argv[3:] or list(CORNERS)
    for c in cs: print(make(tpl,name,c))
