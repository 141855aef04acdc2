.param
+ camimc=  2.00e-15  ; Units: farad/micrometer^2
+ cpmimc=  2.00e-16  ; Units: farad/micrometer
