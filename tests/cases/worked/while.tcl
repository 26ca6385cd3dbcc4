writeup small {
    title {A pair biased from a 20 uA tail}
    inputs {
        tail  {section 1 value 20e-6 unit uA}
        gmid  {section 1 value 10    unit 1/V}
    }
    figures {
        gm1 {section 2 printed 100e-6 unit uS formula {[while 1 {}]}}
    }
}
