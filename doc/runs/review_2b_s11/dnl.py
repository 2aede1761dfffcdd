import sys, numpy as np
for f in sys.argv[1:]:
    d=np.loadtxt(f,usecols=(1,2,3)); i=d[:,1]; v=d[:,2]
    lsb=(i[63]-i[0])/63
    inl=(i-i[0])/lsb-np.arange(64)
    dnl=np.diff(i)/lsb-1
    k=np.argmax(abs(dnl)); j=np.argmax(abs(inl))
    print(f"{f}: FS={i[63]*1e3:.4f} mA  vnode code1={v[1]:.3f} code63={v[63]:.3f}  maxDNL={dnl[k]:+.4f}@{k}->{k+1}  maxINL={inl[j]:+.4f}@{j}  DNL31->32={dnl[31]:+.4f}")
