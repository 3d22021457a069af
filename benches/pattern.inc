* ENVELOPE: 0xF2C8 FIRST BIT FIRST, 80% DEPTH, FROM THE GEOMETRIC MEAN
.param on_level={lev} off_level={0.2*lev} mean_level={lev*sqrt(0.2)}
.param bit=500u edge=20u
Ienv 0 ienv PWL(
+ 0 {mean_level} {t0} {mean_level} {t0+edge} {on_level} {t0+4*bit} {on_level}
+ {t0+4*bit+edge} {off_level} {t0+6*bit} {off_level} {t0+6*bit+edge} {on_level} {t0+7*bit} {on_level}
+ {t0+7*bit+edge} {off_level} {t0+8*bit} {off_level} {t0+8*bit+edge} {on_level} {t0+10*bit} {on_level}
+ {t0+10*bit+edge} {off_level} {t0+12*bit} {off_level} {t0+12*bit+edge} {on_level} {t0+13*bit} {on_level}
+ {t0+13*bit+edge} {off_level} )
Renv ienv 0 1G
Cenv ienv 0 1p
