* Bit pulse: a 1 bit for amp > 0, a Gaussian first derivative with its zero
* crossing 2.025 ns after td, sampled every 25 ps. Included by corr.sp and core.sp.
.subckt bitpulse p m amp=0.16 td=0
V1 p m PWL(
+ 0 0 0.025n {amp*0.01001} 0.05n {amp*0.01158} 0.075n {amp*0.01337} 0.1n {amp*0.01540} 0.125n {amp*0.01770} 0.15n {amp*0.02031} 0.175n {amp*0.02324}
+ 0.2n {amp*0.02655} 0.225n {amp*0.03025} 0.25n {amp*0.03440} 0.275n {amp*0.03903} 0.3n {amp*0.04419} 0.325n {amp*0.04992} 0.35n {amp*0.05627} 0.375n {amp*0.06328}
+ 0.4n {amp*0.07102} 0.425n {amp*0.07951} 0.45n {amp*0.08883} 0.475n {amp*0.09902} 0.5n {amp*0.11013} 0.525n {amp*0.12220} 0.55n {amp*0.13529} 0.575n {amp*0.14945}
+ 0.6n {amp*0.16470} 0.625n {amp*0.18110} 0.65n {amp*0.19867} 0.675n {amp*0.21744} 0.7n {amp*0.23742} 0.725n {amp*0.25864} 0.75n {amp*0.28108} 0.775n {amp*0.30475}
+ 0.8n {amp*0.32962} 0.825n {amp*0.35566} 0.85n {amp*0.38283} 0.875n {amp*0.41107} 0.9n {amp*0.44030} 0.925n {amp*0.47044} 0.95n {amp*0.50139} 0.975n {amp*0.53302}
+ 1n {amp*0.56519} 1.025n {amp*0.59776} 1.05n {amp*0.63055} 1.075n {amp*0.66338} 1.1n {amp*0.69604} 1.125n {amp*0.72833} 1.15n {amp*0.76002} 1.175n {amp*0.79085}
+ 1.2n {amp*0.82059} 1.225n {amp*0.84897} 1.25n {amp*0.87573} 1.275n {amp*0.90059} 1.3n {amp*0.92329} 1.325n {amp*0.94355} 1.35n {amp*0.96111} 1.375n {amp*0.97571}
+ 1.4n {amp*0.98709} 1.425n {amp*0.99503} 1.45n {amp*0.99929} 1.475n {amp*0.99968} 1.5n {amp*0.99602} 1.525n {amp*0.98815} 1.55n {amp*0.97594} 1.575n {amp*0.95930}
+ 1.6n {amp*0.93816} 1.625n {amp*0.91249} 1.65n {amp*0.88230} 1.675n {amp*0.84763} 1.7n {amp*0.80855} 1.725n {amp*0.76518} 1.75n {amp*0.71767} 1.775n {amp*0.66623}
+ 1.8n {amp*0.61106} 1.825n {amp*0.55245} 1.85n {amp*0.49067} 1.875n {amp*0.42606} 1.9n {amp*0.35896} 1.925n {amp*0.28976} 1.95n {amp*0.21884} 1.975n {amp*0.14662}
+ 2n {amp*0.07353} 2.025n {amp*-0.00000} 2.05n {amp*-0.07353} 2.075n {amp*-0.14662} 2.1n {amp*-0.21884} 2.125n {amp*-0.28976} 2.15n {amp*-0.35896} 2.175n {amp*-0.42606}
+ 2.2n {amp*-0.49067} 2.225n {amp*-0.55245} 2.25n {amp*-0.61106} 2.275n {amp*-0.66623} 2.3n {amp*-0.71767} 2.325n {amp*-0.76518} 2.35n {amp*-0.80855} 2.375n {amp*-0.84763}
+ 2.4n {amp*-0.88230} 2.425n {amp*-0.91249} 2.45n {amp*-0.93816} 2.475n {amp*-0.95930} 2.5n {amp*-0.97594} 2.525n {amp*-0.98815} 2.55n {amp*-0.99602} 2.575n {amp*-0.99968}
+ 2.6n {amp*-0.99929} 2.625n {amp*-0.99503} 2.65n {amp*-0.98709} 2.675n {amp*-0.97571} 2.7n {amp*-0.96111} 2.725n {amp*-0.94355} 2.75n {amp*-0.92329} 2.775n {amp*-0.90059}
+ 2.8n {amp*-0.87573} 2.825n {amp*-0.84897} 2.85n {amp*-0.82059} 2.875n {amp*-0.79085} 2.9n {amp*-0.76002} 2.925n {amp*-0.72833} 2.95n {amp*-0.69604} 2.975n {amp*-0.66338}
+ 3n {amp*-0.63055} 3.025n {amp*-0.59776} 3.05n {amp*-0.56519} 3.075n {amp*-0.53302} 3.1n {amp*-0.50139} 3.125n {amp*-0.47044} 3.15n {amp*-0.44030} 3.175n {amp*-0.41107}
+ 3.2n {amp*-0.38283} 3.225n {amp*-0.35566} 3.25n {amp*-0.32962} 3.275n {amp*-0.30475} 3.3n {amp*-0.28108} 3.325n {amp*-0.25864} 3.35n {amp*-0.23742} 3.375n {amp*-0.21744}
+ 3.4n {amp*-0.19867} 3.425n {amp*-0.18110} 3.45n {amp*-0.16470} 3.475n {amp*-0.14945} 3.5n {amp*-0.13529} 3.525n {amp*-0.12220} 3.55n {amp*-0.11013} 3.575n {amp*-0.09902}
+ 3.6n {amp*-0.08883} 3.625n {amp*-0.07951} 3.65n {amp*-0.07102} 3.675n {amp*-0.06328} 3.7n {amp*-0.05627} 3.725n {amp*-0.04992} 3.75n {amp*-0.04419} 3.775n {amp*-0.03903}
+ 3.8n {amp*-0.03440} 3.825n {amp*-0.03025} 3.85n {amp*-0.02655} 3.875n {amp*-0.02324} 3.9n {amp*-0.02031} 3.925n {amp*-0.01770} 3.95n {amp*-0.01540} 3.975n {amp*-0.01337}
+ 4n {amp*-0.01158} 4.025n {amp*-0.01001} 4.05n 0
+ ) td={td}
.ends
