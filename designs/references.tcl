# WRITE-UP ON GM/ID DESIGN OF A 10 MHZ TWO-STAGE OP-AMP

# "Cadence 617 in practice: designing a 10 MHz two-stage op-amp with the
# gm/ID method", sections 1 to 3, in SI units. Each figure is recomputed
# from the printed values of the inputs and figures that its section
# uses. The write-up's slew figure is a target, so slew and the total
# current are held against limits. An alternative gives the printed
# value where the formula does not.
writeup gmid_10mhz {
    title {Cadence 617 in practice: designing a 10 MHz two-stage op-amp with the gm/ID method}
    inputs {
        gbw      {section 1   value 10e6     unit MHz}
        cl       {section 1   value 10e-12   unit pF}
        sr       {section 1   value 10e6     unit V/us}
        current  {section 1   value 800e-6   unit uA}
        cl_factor {section 2.1 value 1.2     unit {}}
        cc_ratio {section 2.1 value 0.3      unit {}}
        gmid1    {section 2.2 value 12       unit 1/V}
        idw1     {section 3   value 5.5      unit uA/um}
        gm_ratio {section 2.3 value 10       unit {}}
        gmid8    {section 2.3 value 12       unit 1/V}
        idw8     {section 3   value 3.85     unit uA/um}
        gmid3    {section 3   value 10       unit 1/V}
        idw3     {section 3   value 0.912    unit uA/um}
        gmid5    {section 3   value 10       unit 1/V}
        idw5     {section 3   value 3.7      unit uA/um}
        gmid7    {section 3   value 10       unit 1/V}
        idw7     {section 3   value 3.7      unit uA/um}
        id5      {section 3   value 120e-6   unit uA}
    }
    figures {
        cl_design {section 2.1 printed 12e-12   unit pF    formula {$cl * $cl_factor}}
        cc        {section 2.1 printed 3.6e-12  unit pF    formula {$cl_design * $cc_ratio}}
        gm1       {section 2.2 printed 226.2e-6 unit uS    formula {2 * $pi * $gbw * $cc}}
        id1       {section 2.2 printed 60e-6    unit uA    formula {$gm1 / $gmid1}
                   alternative {$table_gm1 / $gmid1}
                   because {follows from the table's gm1 of 720 uS in section 3, not from the 226.2 uS of section 2.2}}
        w1        {section 2.2 printed 10.9e-6  unit um    formula {$id1 / $idw1}}
        gm8       {section 2.3 printed 7.2e-3   unit mS    formula {$gm_ratio * $gm1}
                   alternative {$gm_ratio * $table_gm1}
                   because {is ten times the table's gm1 of 720 uS, not ten times the 226.2 uS of section 2.2}}
        id8       {section 2.3 printed 600e-6   unit uA    formula {$gm8 / $gmid8}}
        w8        {section 2.3 printed 155.84e-6 unit um   formula {$id8 / $idw8}}
        table_gm1 {section 3   printed 720e-6   unit uS    formula {$gmid1 * $id1}}
        gm3       {section 3   printed 600e-6   unit uS    formula {$gmid3 * $id1}}
        w3        {section 3   printed 65.64e-6 unit um    formula {$id1 / $idw3}}
        gm5       {section 3   printed 1200e-6  unit uS    formula {$gmid5 * $id5}}
        w5        {section 3   printed 32.43e-6 unit um    formula {$id5 / $idw5}}
        gm7       {section 3   printed 6000e-6  unit uS    formula {$gmid7 * $id8}}
        w7        {section 3   printed 162.1e-6 unit um    formula {$id8 / $idw7}}
        slew      {section 2.1 limit {min 10e6} unit V/us  formula {$id5 / $cl_design}}
        total     {section 3   limit {max 800e-6} unit uA  formula {$id5 + $id8}}
    }
}

# WRITE-UP ON A TWO-STAGE OP-AMP FROM SCRATCH, 50 MHZ

# "Two-stage op-amp design from scratch, from the five-transistor OTA to
# Miller compensation", sections 3 and 4, with the specification of
# section 2.2.
writeup miller_50mhz {
    title {Two-stage op-amp design from scratch, from the five-transistor OTA to Miller compensation}
    inputs {
        gain_db  {section 2.2 value 80      unit dB}
        gbw      {section 2.2 value 50e6    unit MHz}
        cl       {section 2.2 value 10e-12  unit pF}
        cl1      {section 3.1 value 6e-12   unit pF}
        gmid1    {section 3.1 value 12      unit 1/V}
        idw1     {section 3.1 value 6       unit uA/um}
        idw3     {section 3.2 value 16      unit uA/um}
        gm_ratio {section 4.1 value 10      unit {}}
        gmid6    {section 4.1 value 8       unit 1/V}
        idw6     {section 4.1 value 64.9    unit uA/um}
        cc_divisor {section 4.2 value 3 unit {}}
    }
    figures {
        gain      {section 2.2 printed 10000    unit {}    formula {pow(10, $gain_db / 20.0)}}
        gm1       {section 3.1 printed 1.885e-3 unit mS    formula {2 * $pi * $gbw * $cl1}}
        id1       {section 3.1 printed 0.157e-3 unit mA    formula {$gm1 / $gmid1}}
        w1        {section 3.1 printed 26.14e-6 unit um    formula {$id1 / $idw1}}
        w3        {section 3.2 printed 9.74e-6  unit um    formula {$id1 / $idw3}
                   because {carries 155.8 uA at 16 uA/um, not the 0.157 mA of section 3.1}}
        gm6       {section 4.1 printed 18.85e-3 unit mS    formula {$gm_ratio * $gm1}}
        id6       {section 4.1 printed 2.356e-3 unit mA    formula {$gm6 / $gmid6}}
        w6        {section 4.1 printed 36.31e-6 unit um    formula {$id6 / $idw6}}
        cc        {section 4.2 printed 3.3e-12  unit pF    formula {$cl / $cc_divisor}
                   because {is CL/3 rounded down to two figures}}
    }
}
