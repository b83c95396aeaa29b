* pixel_drivers: the four frame drivers and their line loads (an include)
Xdrv_vrst vdd vddd 0 vab l_flush vrst_b vrst lvlsh
Xdrv_drst vdd vddd 0 vab l_drst drst drst_b lvlsh
Xdrv_crst vdd vddd 0 0 l_crst crst crst_b lvlsh
Xdrv_smp vdd vddd 0 0 l_smp smp smp_b lvlsh
Cl_vrst vrst 0 150f
Cl_drst drst 0 150f
Cl_crst crst 0 150f
Cl_smp smp 0 150f
