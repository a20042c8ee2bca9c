// bittle: real-number model of the 16 x 16 read-decoupled 10t sram macro

`timescale 1ns / 1ps

module bittle #(
    // defaults from the model bench at tt; the bench passes each corner's own
    parameter real VDD_V = 1.8,

    // read path
    parameter real T1_NS = 0.837,             // CLK at 50 % to SAE at 50 %
    parameter real T_WORDLINE_NS = 0.583,     // CLK at 50 % to row 0's RWL at 50 %
    parameter real I_READ_UA = 73.36,         // row 0's bitline split times C_BITLINE_FF over T1_NS - T_WORDLINE_NS
    parameter real C_BITLINE_FF = 34.88,      // one bitline: four extracted tiles and its column
    parameter real T_SENSE0_NS = 0.432,       // SAE at 50 % to OUT or OUTB at 50 %, at a bitline split of VDD_V
    parameter real TAU_SENSE_NS = 0.0624,     // that delay's slope against ln(VDD_V / split)
    parameter real T_OUTPUT_NS = 0.150,       // OUT or OUTB at 50 % to Q at 50 %, into an inv_2 and 10 fF
    parameter real SPLIT_SIGMA_MV = 33.4,     // the bitline split at SAE, sigma over mismatch copies of the read path
    parameter real OFFSET_MEAN_MV = -2.20,    // sense amplifier offset over 40 mismatch samples
    parameter real OFFSET_SIGMA_MV = 10.75,

    // not fitted by the model bench: the setup time that the testbenches apply
    parameter real T_SETUP_NS = 2.5,

    // standby
    parameter real I_ROW_VDDA_NA = 0.0047,      // one settled row, its bitline leakage included
    parameter real I_COLUMNS_VDDA_NA = 0.0122,  // the 16 columns
    parameter real I_PERIPHERY_VDD_NA = 0.598,
    parameter real V_VSSV_STANDBY_MV = 108.0,   // one row's settled virtual ground
    parameter real C_VSSV_FF = 224.2,           // one row's virtual ground, the storage nodes that follow it included
    parameter real I_VSSV_LEAK_NA = 0.0060      // net current into one row's virtual ground held at half its level
) (
    input  logic        CLK,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q,
    input  logic        VDD,
    input  logic        VDDA,
    input  logic        VSS
);

    localparam int ROWS = 16;

    // storage, a packed array of words so that a bench can force any bit
    logic [15:0][15:0] mem;

    // read access
    function automatic real bitline_split_mv();
        real split;
        split = 1000.0 * I_READ_UA * (T1_NS - T_WORDLINE_NS) / C_BITLINE_FF;
        if (split > 1000.0 * VDD_V)
            split = 1000.0 * VDD_V;
        if (split < 0.0)
            split = 0.0;
        return split;
    endfunction

    function automatic real sense_delay_ns(input real split);
        return T_SENSE0_NS + TAU_SENSE_NS * $ln(1000.0 * VDD_V / split);
    endfunction

    real split_mv;
    real spread_mv;
    real margin_mv;
    real access_ns;

    // the split and the offset vary independently, so their sigmas add as a root sum of squares
    initial begin
        split_mv = bitline_split_mv();
        spread_mv = 3.0 * $sqrt(SPLIT_SIGMA_MV ** 2 + OFFSET_SIGMA_MV ** 2);
        margin_mv = split_mv - (OFFSET_MEAN_MV < 0.0 ? -OFFSET_MEAN_MV : OFFSET_MEAN_MV) - spread_mv;
        access_ns = T1_NS + (split_mv > 0.0 ? sense_delay_ns(split_mv) : 0.0) + T_OUTPUT_NS;
    end

    // standby
    function automatic real standby_vdda_na();
        return ROWS * I_ROW_VDDA_NA + I_COLUMNS_VDDA_NA;
    endfunction

    function automatic real standby_vdd_na();
        return I_PERIPHERY_VDD_NA;
    endfunction

    // VSSV leaves an access near 0 V and charges towards its standby level from the row's leakage. The leakage
    // into VSSV falls as VSSV rises, so the time constant is taken from the net current at half the level.
    function automatic real vssv_tau_us();
        return C_VSSV_FF * (V_VSSV_STANDBY_MV / 2.0) / I_VSSV_LEAK_NA * 1.0e-3;
    endfunction

    // within 5 % of the standby level
    function automatic real vssv_settle_us();
        return 3.0 * vssv_tau_us();
    endfunction

    // the standby figures hold once every row has settled since its last access
    realtime row_access_ns [ROWS];

    initial
        foreach (row_access_ns[row])
            row_access_ns[row] = 0.0;

    function automatic bit standby_settled();
        foreach (row_access_ns[row])
            if ($realtime - row_access_ns[row] < 1.0e3 * vssv_settle_us())
                return 1'b0;
        return 1'b1;
    endfunction

    // input setup, and hold through the high phase of an access
    // the input latches close at the rising edge, but only the high phase is tested as a hold time
    realtime input_change;
    logic accessing, writing;

    initial begin
        input_change = 0.0;
        accessing = 1'b0;
        writing = 1'b0;
        Q = 'x;
    end

    always @(CEN, WEN, A, D) begin
        input_change = $realtime;
        if (accessing && CLK === 1'b1) begin
            Q <= 'x;
            if (writing)
                mem = 'x;
        end
    end

    always @(negedge CLK) begin
        accessing = 1'b0;
        writing = 1'b0;
    end

    wire powered = (VDD === 1'b1) && (VDDA === 1'b1) && (VSS === 1'b0);

    always @(VDDA, VSS)
        if (!((VDDA === 1'b1) && (VSS === 1'b0)))
            mem = 'x;

    // access
    always @(posedge CLK) begin : access
        logic        chip_enable, write_enable, setup_met;
        logic [3:0]  address;
        logic [15:0] data;

        chip_enable = CEN;
        write_enable = WEN;
        address = A;
        data = D;
        setup_met = ($realtime - input_change) >= T_SETUP_NS;

        if (!powered) begin
            Q <= #(access_ns) 'x;
        end else if (chip_enable === 1'b0) begin
            accessing = 1'b1;
            writing = write_enable !== 1'b1;
            if ((^address) !== 1'bx)
                row_access_ns[address] = $realtime;
            else
                foreach (row_access_ns[row])
                    row_access_ns[row] = $realtime;
            if (!setup_met || ((^{write_enable, address}) === 1'bx)) begin
                if (write_enable !== 1'b1)
                    mem = 'x;
                Q <= #(access_ns) 'x;
            end else if (write_enable === 1'b0) begin
                mem[address] = data;
            end else if (margin_mv < 0.0) begin
                Q <= #(access_ns) 'x;
            end else begin
                Q <= #(access_ns) mem[address];
            end
        end else if (chip_enable !== 1'b1) begin
            mem = 'x;
            Q <= #(access_ns) 'x;
        end
    end

endmodule
