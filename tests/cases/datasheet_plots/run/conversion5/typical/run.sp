* conversion5
.param period=10n trst=52n lsb=3.125m rows=5
.param level1=0.02 level2=0.2 level3=0.4 level4=0.6 level5=0.78
