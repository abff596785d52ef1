// ==============================================================================
// model_params.svh  --  block figures for the real-number model
// ==============================================================================
// Written by the model bench's characterisation at tt_027C_1v80. Do not edit.

// ------------------------------------------------------------------------------
// Scalars
// ------------------------------------------------------------------------------
    localparam real    VDD          =  1.800000e+00;  // corner supply, V
    localparam real    TEMP_C       =  2.700000e+01;  // corner temperature, C
    localparam real    VPRESET      =  1.255312e+00;  // simulated preset of the loop filter, V
    localparam integer NV           =             5;  // control-voltage points of every table
    localparam real    TAU_BIAS     =  5.381612e-09;  // pole from vctl to the starving current, s
    localparam real    BETA_320     =  8.921738e-01;  // share of a refb shift at the mux output, lower table
    localparam real    BETA_640     =  3.123869e-01;  // same, upper table
    localparam real    C_LOOP       =  3.295470e-12;  // capacitance on vctl, F
    localparam real    TRIM_A       =  6.876775e-09;  // current into vctl per trim code, A
    localparam real    D_S          =  2.947562e-10;  // detector delay cell D, s
    localparam real    T_RST_S      =  9.538387e-10;  // detector reset delay, s
    localparam real    T_BZ_S       =  1.335525e-09;  // blind zone, s
    localparam real    ARB_OFFSET_S = -5.613548e-12;  // arbiter balance point, fb - refb, s
    localparam real    W_S          =  5.250000e-10;  // lock window of the wide flag, s
    localparam real    T_BIAS_S     =  7.036152e-08;  // bias start-up time, s
    localparam real    TABLE_HZ_0     =  3.200000e+08;  // output frequency of the fixture table, Hz
    localparam real    TABLE_HZ_1     =  6.400000e+08;  // output frequency of the fixture table, Hz
    localparam real    OFFSET_S_0     = -1.333616e-14;  // untrimmed error at the mux output, fb - refb, s
    localparam real    OFFSET_S_1     =  3.048285e-12;  // untrimmed error at the mux output, fb - refb, s
    localparam real    SKIP_S_0       =  0.000000e+00;  // skew beyond which the window skips, s; 0 where none was seen
    localparam real    SKIP_S_1       =  0.000000e+00;  // skew beyond which the window skips, s; 0 where none was seen
    localparam real    SKIP_SHIFT_S_0 =  0.000000e+00;  // skipped edge against the ring's own edge, s
    localparam real    SKIP_SHIFT_S_1 =  0.000000e+00;  // skipped edge against the ring's own edge, s
    localparam integer NI_0           =            14;  // injected skews
    localparam integer NI_1           =            14;  // injected skews
    localparam integer NP_0           =            14;  // pump skews
    localparam integer NP_1           =            14;  // pump skews

// ------------------------------------------------------------------------------
// Tables
// ------------------------------------------------------------------------------
    // control voltage, V
    function automatic real vpoint(input integer point);
        case (point)
            0     : vpoint = 7.000000e-01;
            1     : vpoint = 8.388280e-01;
            2     : vpoint = 9.776560e-01;
            3     : vpoint = 1.116484e+00;
            4     : vpoint = 1.255312e+00;
            default: vpoint = 0.0;
        endcase
    endfunction

    // ring frequency, Hz; tsel 0 is the corner temperature, 1 is -40 C, 2 is 125 C
    function automatic real ring_hz(input integer tsel, input integer band, input integer point);
        case (tsel * 10000 + band * 100 + point)
            0     : ring_hz = 5.918946e+08;
            1     : ring_hz = 6.946808e+08;
            2     : ring_hz = 7.771850e+08;
            3     : ring_hz = 8.408555e+08;
            4     : ring_hz = 8.892841e+08;
            100   : ring_hz = 4.959850e+08;
            101   : ring_hz = 5.898104e+08;
            102   : ring_hz = 6.640459e+08;
            103   : ring_hz = 7.228985e+08;
            104   : ring_hz = 7.679961e+08;
            200   : ring_hz = 4.143772e+08;
            201   : ring_hz = 4.970611e+08;
            202   : ring_hz = 5.644010e+08;
            203   : ring_hz = 6.181922e+08;
            204   : ring_hz = 6.595610e+08;
            300   : ring_hz = 3.632883e+08;
            301   : ring_hz = 4.378897e+08;
            302   : ring_hz = 5.001513e+08;
            303   : ring_hz = 5.497224e+08;
            304   : ring_hz = 5.883720e+08;
            400   : ring_hz = 3.043140e+08;
            401   : ring_hz = 3.686724e+08;
            402   : ring_hz = 4.231291e+08;
            403   : ring_hz = 4.676120e+08;
            404   : ring_hz = 5.025012e+08;
            500   : ring_hz = 2.754005e+08;
            501   : ring_hz = 3.343990e+08;
            502   : ring_hz = 3.846598e+08;
            503   : ring_hz = 4.259506e+08;
            504   : ring_hz = 4.585673e+08;
            600   : ring_hz = 2.473726e+08;
            601   : ring_hz = 3.011332e+08;
            602   : ring_hz = 3.470939e+08;
            603   : ring_hz = 3.850367e+08;
            604   : ring_hz = 4.151815e+08;
            700   : ring_hz = 2.278818e+08;
            701   : ring_hz = 2.777045e+08;
            702   : ring_hz = 3.205621e+08;
            703   : ring_hz = 3.560829e+08;
            704   : ring_hz = 3.843655e+08;
            10000 : ring_hz = 5.478912e+08;
            10001 : ring_hz = 6.635678e+08;
            10002 : ring_hz = 7.579634e+08;
            10003 : ring_hz = 8.326429e+08;
            10004 : ring_hz = 8.900400e+08;
            10100 : ring_hz = 4.560837e+08;
            10101 : ring_hz = 5.601582e+08;
            10102 : ring_hz = 6.449179e+08;
            10103 : ring_hz = 7.132032e+08;
            10104 : ring_hz = 7.662659e+08;
            10200 : ring_hz = 3.786645e+08;
            10201 : ring_hz = 4.697570e+08;
            10202 : ring_hz = 5.464361e+08;
            10203 : ring_hz = 6.079415e+08;
            10204 : ring_hz = 6.565924e+08;
            10300 : ring_hz = 3.305119e+08;
            10301 : ring_hz = 4.122411e+08;
            10302 : ring_hz = 4.822449e+08;
            10303 : ring_hz = 5.393831e+08;
            10304 : ring_hz = 5.848312e+08;
            10400 : ring_hz = 2.754343e+08;
            10401 : ring_hz = 3.453337e+08;
            10402 : ring_hz = 4.062382e+08;
            10403 : ring_hz = 4.572087e+08;
            10404 : ring_hz = 4.980973e+08;
            10500 : ring_hz = 2.486158e+08;
            10501 : ring_hz = 3.125396e+08;
            10502 : ring_hz = 3.684979e+08;
            10503 : ring_hz = 4.156656e+08;
            10504 : ring_hz = 4.537051e+08;
            10600 : ring_hz = 2.228407e+08;
            10601 : ring_hz = 2.808125e+08;
            10602 : ring_hz = 3.317283e+08;
            10603 : ring_hz = 3.749320e+08;
            10604 : ring_hz = 4.099755e+08;
            10700 : ring_hz = 2.050599e+08;
            10701 : ring_hz = 2.586047e+08;
            10702 : ring_hz = 3.059723e+08;
            10703 : ring_hz = 3.462334e+08;
            10704 : ring_hz = 3.790391e+08;
            20000 : ring_hz = 6.214461e+08;
            20001 : ring_hz = 7.106487e+08;
            20002 : ring_hz = 7.813019e+08;
            20003 : ring_hz = 8.354324e+08;
            20004 : ring_hz = 8.768161e+08;
            20100 : ring_hz = 5.246287e+08;
            20101 : ring_hz = 6.057375e+08;
            20102 : ring_hz = 6.707021e+08;
            20103 : ring_hz = 7.207960e+08;
            20104 : ring_hz = 7.591343e+08;
            20200 : ring_hz = 4.413842e+08;
            20201 : ring_hz = 5.144933e+08;
            20202 : ring_hz = 5.725147e+08;
            20203 : ring_hz = 6.183279e+08;
            20204 : ring_hz = 6.536524e+08;
            20300 : ring_hz = 3.889023e+08;
            20301 : ring_hz = 4.552086e+08;
            20302 : ring_hz = 5.092090e+08;
            20303 : ring_hz = 5.513576e+08;
            20304 : ring_hz = 5.842555e+08;
            20400 : ring_hz = 3.277458e+08;
            20401 : ring_hz = 3.852288e+08;
            20402 : ring_hz = 4.327721e+08;
            20403 : ring_hz = 4.707522e+08;
            20404 : ring_hz = 5.003527e+08;
            20500 : ring_hz = 2.976297e+08;
            20501 : ring_hz = 3.504990e+08;
            20502 : ring_hz = 3.945123e+08;
            20503 : ring_hz = 4.299023e+08;
            20504 : ring_hz = 4.575267e+08;
            20600 : ring_hz = 2.683926e+08;
            20601 : ring_hz = 3.165454e+08;
            20602 : ring_hz = 3.569567e+08;
            20603 : ring_hz = 3.895568e+08;
            20604 : ring_hz = 4.151359e+08;
            20700 : ring_hz = 2.478496e+08;
            20701 : ring_hz = 2.926128e+08;
            20702 : ring_hz = 3.303639e+08;
            20703 : ring_hz = 3.609183e+08;
            20704 : ring_hz = 3.849574e+08;
            default: ring_hz = 0.0;
        endcase
    endfunction

    // pump up current, A
    function automatic real isrc_a(input integer band, input integer point);
        case (band * 100 + point)
            0     : isrc_a = 1.658640e-05;
            1     : isrc_a = 2.244660e-05;
            2     : isrc_a = 2.864320e-05;
            3     : isrc_a = 3.505830e-05;
            4     : isrc_a = 4.159960e-05;
            100   : isrc_a = 1.371370e-05;
            101   : isrc_a = 1.853070e-05;
            102   : isrc_a = 2.362610e-05;
            103   : isrc_a = 2.890550e-05;
            104   : isrc_a = 3.429880e-05;
            200   : isrc_a = 1.134600e-05;
            201   : isrc_a = 1.530530e-05;
            202   : isrc_a = 1.949340e-05;
            203   : isrc_a = 2.383490e-05;
            204   : isrc_a = 2.827570e-05;
            300   : isrc_a = 9.917130e-06;
            301   : isrc_a = 1.335620e-05;
            302   : isrc_a = 1.699200e-05;
            303   : isrc_a = 2.076040e-05;
            304   : isrc_a = 2.461650e-05;
            400   : isrc_a = 8.269540e-06;
            401   : isrc_a = 1.111490e-05;
            402   : isrc_a = 1.412060e-05;
            403   : isrc_a = 1.723500e-05;
            404   : isrc_a = 2.042330e-05;
            500   : isrc_a = 7.484410e-06;
            501   : isrc_a = 1.004510e-05;
            502   : isrc_a = 1.274760e-05;
            503   : isrc_a = 1.554640e-05;
            504   : isrc_a = 1.841110e-05;
            600   : isrc_a = 6.718410e-06;
            601   : isrc_a = 9.003720e-06;
            602   : isrc_a = 1.141320e-05;
            603   : isrc_a = 1.390700e-05;
            604   : isrc_a = 1.645890e-05;
            700   : isrc_a = 6.192880e-06;
            701   : isrc_a = 8.288920e-06;
            702   : isrc_a = 1.049670e-05;
            703   : isrc_a = 1.278030e-05;
            704   : isrc_a = 1.511630e-05;
            default: isrc_a = 0.0;
        endcase
    endfunction

    // pump down current, A
    function automatic real isnk_a(input integer band, input integer point);
        case (band * 100 + point)
            0     : isnk_a = 1.658990e-05;
            1     : isnk_a = 2.253640e-05;
            2     : isnk_a = 2.885140e-05;
            3     : isnk_a = 3.542080e-05;
            4     : isnk_a = 4.218050e-05;
            100   : isnk_a = 1.372270e-05;
            101   : isnk_a = 1.861780e-05;
            102   : isnk_a = 2.381990e-05;
            103   : isnk_a = 2.923690e-05;
            104   : isnk_a = 3.481680e-05;
            200   : isnk_a = 1.135880e-05;
            201   : isnk_a = 1.538880e-05;
            202   : isnk_a = 1.967320e-05;
            203   : isnk_a = 2.413760e-05;
            204   : isnk_a = 2.874040e-05;
            300   : isnk_a = 9.931790e-06;
            301   : isnk_a = 1.343670e-05;
            302   : isnk_a = 1.716190e-05;
            303   : isnk_a = 2.104400e-05;
            304   : isnk_a = 2.504740e-05;
            400   : isnk_a = 8.286000e-06;
            401   : isnk_a = 1.119100e-05;
            402   : isnk_a = 1.427750e-05;
            403   : isnk_a = 1.749440e-05;
            404   : isnk_a = 2.081310e-05;
            500   : isnk_a = 7.501520e-06;
            501   : isnk_a = 1.011850e-05;
            502   : isnk_a = 1.289750e-05;
            503   : isnk_a = 1.579300e-05;
            504   : isnk_a = 1.877990e-05;
            600   : isnk_a = 6.735980e-06;
            601   : isnk_a = 9.074220e-06;
            602   : isnk_a = 1.155560e-05;
            603   : isnk_a = 1.414030e-05;
            604   : isnk_a = 1.680630e-05;
            700   : isnk_a = 6.210670e-06;
            701   : isnk_a = 8.357150e-06;
            702   : isnk_a = 1.063360e-05;
            703   : isnk_a = 1.300390e-05;
            704   : isnk_a = 1.544820e-05;
            default: isnk_a = 0.0;
        endcase
    endfunction

    // injected fixture skew fb - refb, s; fsel 0 is the lower table
    function automatic real inject_skew_s(input integer fsel, input integer point);
        case (fsel * 100 + point)
            0     : inject_skew_s = -4.037078e-10;
            1     : inject_skew_s = -2.377250e-10;
            2     : inject_skew_s = -1.174956e-10;
            3     : inject_skew_s = -2.048830e-11;
            4     : inject_skew_s = -1.055525e-11;
            5     : inject_skew_s = -4.854973e-13;
            6     : inject_skew_s = 9.835353e-12;
            7     : inject_skew_s = 1.954028e-11;
            8     : inject_skew_s = 1.200551e-10;
            9     : inject_skew_s = 2.427368e-10;
            10    : inject_skew_s = 4.941415e-10;
            11    : inject_skew_s = 6.382773e-10;
            12    : inject_skew_s = 7.323180e-10;
            13    : inject_skew_s = 8.552482e-10;
            100   : inject_skew_s = -2.050115e-10;
            101   : inject_skew_s = -1.208108e-10;
            102   : inject_skew_s = -6.039132e-11;
            103   : inject_skew_s = -2.054187e-11;
            104   : inject_skew_s = -1.061782e-11;
            105   : inject_skew_s = -6.092796e-13;
            106   : inject_skew_s = 9.331214e-12;
            107   : inject_skew_s = 1.926164e-11;
            108   : inject_skew_s = 5.808656e-11;
            109   : inject_skew_s = 1.193801e-10;
            110   : inject_skew_s = 2.454211e-10;
            111   : inject_skew_s = 3.143796e-10;
            112   : inject_skew_s = 3.579538e-10;
            113   : inject_skew_s = 4.193773e-10;
            default: inject_skew_s = 0.0;
        endcase
    endfunction

    // injected edge against the ring's own edge, less its value at zero skew, s
    function automatic real inject_shift_s(input integer fsel, input integer point);
        case (fsel * 100 + point)
            0     : inject_shift_s = 3.914484e-10;
            1     : inject_shift_s = 2.265849e-10;
            2     : inject_shift_s = 1.094058e-10;
            3     : inject_shift_s = 1.791749e-11;
            4     : inject_shift_s = 8.811399e-12;
            5     : inject_shift_s = 4.610642e-13;
            6     : inject_shift_s = -9.340380e-12;
            7     : inject_shift_s = -1.781282e-11;
            8     : inject_shift_s = -8.801047e-11;
            9     : inject_shift_s = -1.261350e-10;
            10    : inject_shift_s = -1.447126e-10;
            11    : inject_shift_s = -1.567702e-10;
            12    : inject_shift_s = -1.711350e-10;
            13    : inject_shift_s = -2.059652e-10;
            100   : inject_shift_s = 1.624870e-10;
            101   : inject_shift_s = 8.251609e-11;
            102   : inject_shift_s = 3.071839e-11;
            103   : inject_shift_s = 6.676933e-12;
            104   : inject_shift_s = 2.542572e-12;
            105   : inject_shift_s = 2.296080e-13;
            106   : inject_shift_s = -3.516483e-12;
            107   : inject_shift_s = -5.844254e-12;
            108   : inject_shift_s = -1.256519e-11;
            109   : inject_shift_s = -1.879225e-11;
            110   : inject_shift_s = -2.847296e-11;
            111   : inject_shift_s = -4.284953e-11;
            112   : inject_shift_s = -5.399586e-11;
            113   : inject_shift_s = -6.242056e-11;
            default: inject_shift_s = 0.0;
        endcase
    endfunction

    // error from the detector's lock point, s
    function automatic real pump_skew_s(input integer fsel, input integer point);
        case (fsel * 100 + point)
            0     : pump_skew_s = -4.023817e-10;
            1     : pump_skew_s = -2.363989e-10;
            2     : pump_skew_s = -1.161695e-10;
            3     : pump_skew_s = -1.916218e-11;
            4     : pump_skew_s = -9.229123e-12;
            5     : pump_skew_s = 8.406251e-13;
            6     : pump_skew_s = 1.116148e-11;
            7     : pump_skew_s = 2.086640e-11;
            8     : pump_skew_s = 1.213812e-10;
            9     : pump_skew_s = 2.440629e-10;
            10    : pump_skew_s = 4.954677e-10;
            11    : pump_skew_s = 6.396034e-10;
            12    : pump_skew_s = 7.336441e-10;
            13    : pump_skew_s = 8.565743e-10;
            100   : pump_skew_s = -1.972146e-10;
            101   : pump_skew_s = -1.130140e-10;
            102   : pump_skew_s = -5.259447e-11;
            103   : pump_skew_s = -1.274503e-11;
            104   : pump_skew_s = -2.820972e-12;
            105   : pump_skew_s = 7.187565e-12;
            106   : pump_skew_s = 1.712806e-11;
            107   : pump_skew_s = 2.705849e-11;
            108   : pump_skew_s = 6.588340e-11;
            109   : pump_skew_s = 1.271769e-10;
            110   : pump_skew_s = 2.532180e-10;
            111   : pump_skew_s = 3.221764e-10;
            112   : pump_skew_s = 3.657506e-10;
            113   : pump_skew_s = 4.271742e-10;
            default: pump_skew_s = 0.0;
        endcase
    endfunction

    // net pump time, charge over the pump current, s
    function automatic real pump_net_s(input integer fsel, input integer point);
        case (fsel * 100 + point)
            0     : pump_net_s = -9.086464e-10;
            1     : pump_net_s = -7.576752e-10;
            2     : pump_net_s = -2.818524e-10;
            3     : pump_net_s = -5.297929e-11;
            4     : pump_net_s = -2.774431e-11;
            5     : pump_net_s = 2.527062e-12;
            6     : pump_net_s = 3.075487e-11;
            7     : pump_net_s = 5.208791e-11;
            8     : pump_net_s = 2.618996e-10;
            9     : pump_net_s = 7.466024e-10;
            10    : pump_net_s = 9.642943e-10;
            11    : pump_net_s = 1.122557e-09;
            12    : pump_net_s = 9.043965e-10;
            13    : pump_net_s = 9.625028e-10;
            100   : pump_net_s = -7.015662e-10;
            101   : pump_net_s = -2.612923e-10;
            102   : pump_net_s = -1.222297e-10;
            103   : pump_net_s = -3.238212e-11;
            104   : pump_net_s = -8.200166e-12;
            105   : pump_net_s = 2.089323e-11;
            106   : pump_net_s = 4.735111e-11;
            107   : pump_net_s = 6.928252e-11;
            108   : pump_net_s = 1.509769e-10;
            109   : pump_net_s = 2.913810e-10;
            110   : pump_net_s = 7.624242e-10;
            111   : pump_net_s = 8.329706e-10;
            112   : pump_net_s = 8.738709e-10;
            113   : pump_net_s = 9.119109e-10;
            default: pump_net_s = 0.0;
        endcase
    endfunction

