// Register block

module himqo_registers #(
    parameter int TRIM_WIDTH = 7
) (
    input  logic                         clk,
    input  logic                         rst_n,
    input  logic [3:0]                   address,
    input  logic [7:0]                   write_data,
    input  logic                         write,
    output logic [7:0]                   read_data,

    output logic                         enable,
    output logic                         auto_restart,
    output logic                         force_band,
    output logic                         force_trim,
    output logic [2:0]                   icp,
    output logic [4:0]                   forced_band,
    output logic signed [7:0]            trim_code,
    output logic                         clear_loss,
    output logic                         clear_drift,

    input  logic [4:0]                   band,
    input  logic signed [TRIM_WIDTH-1:0] trim_clamped,
    input  logic                         lock,
    input  logic                         loss_of_lock,
    input  logic                         drift,
    input  logic                         cal_fail,
    input  logic                         swap,
    input  logic [2:0]                   state,
    input  logic signed [7:0]            last_count
);

    localparam logic [3:0] CONTROL = 4'h0;
    localparam logic [3:0] BAND    = 4'h1;
    localparam logic [3:0] TRIM    = 4'h2;
    localparam logic [3:0] STATUS  = 4'h3;
    localparam logic [3:0] COUNT   = 4'h4;

    // Icp code 3 gives the 300 uA that the loop filter is sized for
    localparam logic [2:0] ICP_RESET = 3'd3;

    logic [7:0] control;
    logic [7:0] status;

    assign enable       = control[0];
    assign auto_restart = control[1];
    assign force_band   = control[2];
    assign force_trim   = control[3];
    assign icp          = control[6:4];
    assign status       = {state, swap, cal_fail, drift, loss_of_lock, lock};

    // Write port, with write-one-to-clear on the sticky status bits
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            control     <= {1'b0, ICP_RESET, 4'b0000};
            forced_band <= 5'd16;
            trim_code   <= '0;
            clear_loss  <= 1'b0;
            clear_drift <= 1'b0;
        end else begin
            clear_loss  <= write && address == STATUS && write_data[1];
            clear_drift <= write && address == STATUS && write_data[2];
            if (write) begin
                case (address)
                    CONTROL: control     <= {1'b0, write_data[6:0]};
                    BAND:    forced_band <= write_data[4:0];
                    TRIM:    trim_code   <= write_data;
                    default: ;
                endcase
            end
        end
    end

    // Read port
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                CONTROL: read_data <= control;
                BAND:    read_data <= {3'b000, band};
                TRIM:    read_data <= 8'(trim_clamped);
                STATUS:  read_data <= status;
                COUNT:   read_data <= last_count;
                default: read_data <= '0;
            endcase
        end
    end

endmodule
