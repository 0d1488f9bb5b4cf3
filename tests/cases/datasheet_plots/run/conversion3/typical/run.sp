* conversion3
.param period=10n trst=52n lsb=3.125m rows=3
.param level1=0.8 level2=0.4 level3=0.01
