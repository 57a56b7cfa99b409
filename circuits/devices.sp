* device wrappers with a per-instance threshold offset
.param mismatch=0

.subckt nlvt d g s b nfin=1
N1 d g s b nmos_lvt nfin={nfin} delvtrand={mismatch*10m/sqrt(nfin)*agauss(0,1,1)}
.ends nlvt

.subckt plvt d g s b nfin=1
N1 d g s b pmos_lvt nfin={nfin} delvtrand={mismatch*10m/sqrt(nfin)*agauss(0,1,1)}
.ends plvt

.subckt nrvt d g s b nfin=1
N1 d g s b nmos_rvt nfin={nfin} delvtrand={mismatch*10m/sqrt(nfin)*agauss(0,1,1)}
.ends nrvt

.subckt prvt d g s b nfin=1
N1 d g s b pmos_rvt nfin={nfin} delvtrand={mismatch*10m/sqrt(nfin)*agauss(0,1,1)}
.ends prvt

.subckt nslvt d g s b nfin=1
N1 d g s b nmos_slvt nfin={nfin} delvtrand={mismatch*10m/sqrt(nfin)*agauss(0,1,1)}
.ends nslvt

.subckt pslvt d g s b nfin=1
N1 d g s b pmos_slvt nfin={nfin} delvtrand={mismatch*10m/sqrt(nfin)*agauss(0,1,1)}
.ends pslvt
