// ==============================================================================
// citar_model.sv   Real-number model of the CITAR cell and macro
// ==============================================================================

`timescale 1ns / 1ps

module citar_macro_model #(
    parameter int  SEED       = 1,
    parameter real RESOLVE_NS = 20.0,
    parameter real NOISE      = 0.0
) (
    input  logic [15:0] CH,
    input  logic        CEN,
    input  logic [2:0]  ROW,
    input  logic        EVAL,
    input  logic        READ,
    input  logic        OE,
    output wire  [15:0] RESP
);

    // ==========================================================================
    // Roles and storage
    // ==========================================================================

    localparam int INVERTER_NMOS          = 0;
    localparam int INVERTER_PMOS          = 1;
    localparam int SWITCH_NMOS            = 2;
    localparam int SWITCH_PMOS            = 3;
    localparam int DISABLED_INVERTER_NMOS = 4;
    localparam int DISABLED_INVERTER_PMOS = 5;
    localparam int PRECHARGE              = 6;
    localparam int ROLES                  = 7;

    localparam int ROWS     = 8;
    localparam int COLUMNS  = 16;
    localparam int CELLS    = ROWS * COLUMNS;
    localparam int BRANCHES = 16;
    localparam int SIDE     = 8;

    // The slot after the array's own cells holds the cell that a runner is
    // working on, so a runner never disturbs the array.
    localparam int SCRATCH = CELLS;
    localparam int SLOTS   = CELLS + 1;

    localparam int  MISMATCH_STREAM = 1;
    localparam int  NOISE_STREAM    = 2;
    localparam int  NORMAL_SCALE    = 100_000_000;
    localparam real NORMAL_UNIT     = 1.0e-8;

    // Branch b is L<b> for b < 8 and R<b-8> above, so CH[b] enables branch b.
    // base_term holds the pre-charge devices and every branch as if disabled,
    // step_term the change when a branch is enabled.
    real base_term [0:SLOTS-1];
    real step_term [0:SLOTS*BRANCHES-1];
    int  draw_state;
    int  noise_state;
    bit  array_drawn = 1'b0;

    // ==========================================================================
    // Default model parameters
    // ==========================================================================

    // Block runs of the extracted cell at tt (model bench with the
    // one-column runs, signoff sim at tt on the tree of this model), noise
    // left out so that a read repeats. They set the array's own cells, and
    // the runner replaces every one from its file.
    real wf        = 0.08776;
    real offset    = -0.634e-3;
    real noise     = NOISE;
    real unbalance = 0.1551;

    // Systematic offset of each enabled branch, L0 to L7 then R0 to R7,
    // added to the constant offset. The outer strips next to the dummies
    // carry most of it, with opposite signs on the two sides.
    real column_offset [0:BRANCHES-1] = '{-0.308e-3, -0.554e-3, -0.499e-3, -0.453e-3,
                                           -0.389e-3, -0.341e-3, -0.304e-3,  2.415e-3,
                                            0.193e-3,  0.431e-3,  0.379e-3,  0.330e-3,
                                            0.277e-3,  0.239e-3,  0.213e-3, -2.496e-3};

    //                          inv_n     inv_p     sw_n      sw_p       dis_n      dis_p      pre
    real weight [0:ROLES-1] = '{1.0,      1.0,      0.1650,   0.2227,    -0.02138,  -0.02837,  -0.5374};
    real idgm   [0:ROLES-1] = '{0.1683,   0.08853,  0.2105,   0.1798,    0.06392,   0.03600,   0.2889};
    real kw     [0:ROLES-1] = '{1.837e6,  2.528e6,  2.607e6,  -0.2020e6, -4.981e6,  -19.52e6,  6.346e6};
    real kl     [0:ROLES-1] = '{0.3586e6, 1.470e6,  0.9305e6, -3.697e6,  -4.220e6,  -14.18e6,  6.613e6};

    // Drawn sizes (m), from which the runner takes dW and dL
    real width_nmos  = 0.15e-6;
    real length_nmos = 0.13e-6;
    real width_pmos  = 0.15e-6;
    real length_pmos = 0.13e-6;

    // Kit mismatch of a 0.15/0.13 um device (sqrt(W L) = 0.1396 um)
    real sigma_delvto_nmos = 27.93e-3;
    real sigma_delvto_pmos = 15.75e-3;
    real sigma_factuo_nmos = 0.03581;
    real sigma_factuo_pmos = 0.02363;
    real sigma_dw          = 4.0e-9;
    real sigma_dl          = 2.0e-9;

    // ==========================================================================
    // Random draws
    // ==========================================================================

    // Draws use the standard's $dist_normal, so a seed gives the same cells in
    // every simulator that follows IEEE 1800. Each cell and stream starts from
    // its own hashed seed, which keeps a cell independent of the cells before it.
    function int stream_seed(int seed, int cell_index, int stream);
        longint unsigned key;

        key = {32'(seed), 32'(cell_index)} + (64'(stream) * 64'h9E3779B97F4A7C15);
        key = (key ^ (key >> 30)) * 64'hBF58476D1CE4E5B9;
        key = (key ^ (key >> 27)) * 64'h94D049BB133111EB;
        key =  key ^ (key >> 31);
        return int'(key >> 32);
    endfunction

    function void seed_noise(int seed, int cell_index);
        noise_state = stream_seed(seed, cell_index, NOISE_STREAM);
    endfunction

    function real noise_sample();
        return noise * NORMAL_UNIT * $dist_normal(noise_state, 0, NORMAL_SCALE);
    endfunction

    // ==========================================================================
    // Cell mismatch
    // ==========================================================================

    function void clear_cell(int slot);
        base_term[slot] = 0.0;
        for (int branch = 0; branch < BRANCHES; branch++)
            step_term[slot * BRANCHES + branch] = 0.0;
    endfunction

    function bit p_channel(int role);
        return role == INVERTER_PMOS || role == SWITCH_PMOS
            || role == DISABLED_INVERTER_PMOS || role == PRECHARGE;
    endfunction

    // Equivalent threshold shift of a device in a role, in volts, with dW and
    // dL in metres from the drawn size. A positive kw means that a wider
    // device is weaker, which is what the kit's minimum devices show.
    function real shift(int role, real delvto, real factuo, real dw, real dl);
        return delvto - (factuo - 1.0) * idgm[role] + kw[role] * dw + kl[role] * dl;
    endfunction

    // An inverter device counts with the enabled or the disabled role as the
    // challenge decides, so either inverter role names the same device.
    function void add_device(int slot, bit right, int column, int role,
                             real delvto, real factuo, real dw, real dl);
        int  index;
        int  enabled_role;
        int  disabled_role;
        real scale;
        real enabled;
        real disabled;

        scale = (right ? 1.0 : -1.0) * (p_channel(role) ? wf : wf - 1.0);
        index = slot * BRANCHES + (right ? SIDE : 0) + column;

        if (role == SWITCH_NMOS || role == SWITCH_PMOS) begin
            step_term[index] += scale * weight[role] * shift(role, delvto, factuo, dw, dl);
        end else if (role == PRECHARGE) begin
            base_term[slot]  += scale * weight[role] * shift(role, delvto, factuo, dw, dl);
        end else begin
            enabled_role  = p_channel(role) ? INVERTER_PMOS : INVERTER_NMOS;
            disabled_role = p_channel(role) ? DISABLED_INVERTER_PMOS : DISABLED_INVERTER_NMOS;
            enabled  = weight[enabled_role]  * shift(enabled_role,  delvto, factuo, dw, dl);
            disabled = weight[disabled_role] * shift(disabled_role, delvto, factuo, dw, dl);
            base_term[slot]  += scale * disabled;
            step_term[index] += scale * (enabled - disabled);
        end
    endfunction

    // The four values are drawn one statement at a time, because the order in
    // which a call evaluates its arguments is not defined.
    function void draw_device(int slot, bit right, int column, int role);
        real delvto;
        real factuo;
        real dw;
        real dl;

        delvto = NORMAL_UNIT * $dist_normal(draw_state, 0, NORMAL_SCALE)
               * (p_channel(role) ? sigma_delvto_pmos : sigma_delvto_nmos);
        factuo = NORMAL_UNIT * $dist_normal(draw_state, 0, NORMAL_SCALE)
               * (p_channel(role) ? sigma_factuo_pmos : sigma_factuo_nmos) + 1.0;
        dw     = NORMAL_UNIT * $dist_normal(draw_state, 0, NORMAL_SCALE) * sigma_dw;
        dl     = NORMAL_UNIT * $dist_normal(draw_state, 0, NORMAL_SCALE) * sigma_dl;
        add_device(slot, right, column, role, delvto, factuo, dw, dl);
    endfunction

    // Every device is drawn once here and kept for all challenges.
    function void draw_cell(int slot, int seed, int cell_index);
        clear_cell(slot);
        draw_state = stream_seed(seed, cell_index, MISMATCH_STREAM);
        for (int side = 0; side < 2; side++) begin
            for (int column = 0; column < SIDE; column++) begin
                draw_device(slot, side[0], column, INVERTER_NMOS);
                draw_device(slot, side[0], column, INVERTER_PMOS);
                draw_device(slot, side[0], column, SWITCH_NMOS);
                draw_device(slot, side[0], column, SWITCH_PMOS);
            end
            draw_device(slot, side[0], 0, PRECHARGE);
        end
    endfunction

    // ==========================================================================
    // Decision
    // ==========================================================================

    // Noise-free MF in volts, and response 1 (Q high) when it is positive
    function real margin(int slot, logic [15:0] challenge);
        real total;

        total = base_term[slot] + offset
              + unbalance * ($countones(challenge[15:8]) - $countones(challenge[7:0]));
        for (int branch = 0; branch < BRANCHES; branch++)
            if (challenge[branch] === 1'b1)
                total += step_term[slot * BRANCHES + branch] + column_offset[branch];
        return total;
    endfunction

    // ==========================================================================
    // Array
    // ==========================================================================

    // Cell (row, column) sits in slot row * 16 + column and answers on RESP[column].
    function void draw_array();
        if (!array_drawn)
            for (int slot = 0; slot < CELLS; slot++)
                draw_cell(slot, SEED, slot);
        array_drawn = 1'b1;
    endfunction

    initial draw_array();

    function automatic logic [15:0] expected(int row, logic [15:0] challenge);
        logic [15:0] word;

        if (row < 0 || row >= ROWS)
            return 'x;
        draw_array();
        for (int column = 0; column < COLUMNS; column++)
            word[column] = margin(row * COLUMNS + column, challenge) > 0.0;
        return word;
    endfunction

    // A read of the array adds a fresh noise sample to every cell when NOISE
    // is set, and is noise-free by default.
    function automatic logic [15:0] noisy_read(int row, logic [15:0] challenge);
        logic [15:0] word;

        word = expected(row, challenge);
        if (noise > 0.0 && !$isunknown(word))
            for (int column = 0; column < COLUMNS; column++)
                word[column] = margin(row * COLUMNS + column, challenge) + noise_sample() > 0.0;
        return word;
    endfunction

    initial noise_state = stream_seed(SEED, CELLS, NOISE_STREAM);

    // ==========================================================================
    // Read timing
    // ==========================================================================

    logic [15:0] decision;
    logic [15:0] resp_value;
    logic        disturbed = 1'b1;
    realtime     eval_rise = 0.0;
    realtime     read_rise = 0.0;

    always @(posedge EVAL) begin
        eval_rise = $realtime;
        disturbed = CEN !== 1'b1 || $isunknown(CH) || $isunknown(ROW);
        decision  = noisy_read(int'(ROW), CH);
    end

    // The cell races once, so any change of its inputs after PRE rose spoils the read.
    always @(CH or ROW or CEN)
        if (EVAL === 1'b1)
            disturbed = 1'b1;

    always @(posedge READ)
        read_rise = $realtime;

    always @* begin
        if (OE === 1'b1 && READ === 1'b1 && CEN === 1'b1) begin
            if (EVAL === 1'b1 && !disturbed && read_rise - eval_rise >= RESOLVE_NS)
                resp_value = decision;
            else
                resp_value = 'x;
        end else begin
            resp_value = 'z;
        end
    end

    assign RESP = resp_value;

endmodule
