import numpy as np, sys
# sidebands of the differential follower output at flo +/- 200 MHz from a 10 mV VCC ripple
for fn in sys.argv[1:]:
    d=np.loadtxt(fn); t=d[:,0]; v=d[:,1]
    m=t<t[0]+5e-9; t=t[m]; v=v[m]
    n=len(v); sp=np.fft.rfft(v)/n*2; f=np.fft.rfftfreq(n, t[1]-t[0])
    k=lambda fx: sp[np.argmin(abs(f-fx))]
    c=k(60.4e9); l=k(60.2e9)/c; u=k(60.6e9)/c
    am=abs(u+np.conj(l)); pm=abs(u-np.conj(l))
    A=abs(c); r=0.010
    print(f"{fn}: carrier {A*1e3:.1f} mV pk; (LSB+USB)/ripple {20*np.log10((abs(l)+abs(u))*A/r):.1f} dB; "
          f"AM dA/dVcc {20*np.log10(am*A/r):.1f} dB; PM {pm/r*1e3/np.pi*180/1e3:.2f} deg/V")
