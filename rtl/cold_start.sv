// ------------------------------------------------------------------------------
// cold_start.sv    Coarse search, fine search and calibration of K
// ------------------------------------------------------------------------------

module cold_start (
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       launch,
  input  logic       active,
  input  logic       fresh,
  input  logic       lead_vote,
  input  logic       lag_vote,
  input  logic       busy,
  input  logic [5:0] coarse,
  input  logic [5:0] fine_count,
  input  logic [7:0] k_value,
  output logic       load,
  output logic       move,
  output logic [2:0] move_shift,
  output logic [5:0] move_fine,
  output logic       done,
  output logic       fail,
  output logic       k_update,
  output logic [7:0] k_measured,
  output logic       k_estimated
);

  localparam logic [3:0] STATE_IDLE      = 4'd0;
  localparam logic [3:0] STATE_RESET     = 4'd1;
  localparam logic [3:0] STATE_COARSE    = 4'd2;
  localparam logic [3:0] STATE_STEP_BACK = 4'd3;
  localparam logic [3:0] STATE_SINGLE    = 4'd4;
  localparam logic [3:0] STATE_SEARCH    = 4'd5;
  localparam logic [3:0] STATE_FINISH    = 4'd6;
  localparam logic [3:0] STATE_PARK      = 4'd7;
  localparam logic [3:0] STATE_LEARN     = 4'd8;
  localparam logic [3:0] STATE_WALK      = 4'd9;
  localparam logic [3:0] STATE_BACK      = 4'd10;

  // Strides visit even taps up to 60, and a bracket must close at tap 8 or
  // above, so both codes the loop may park on keep four taps to either end.
  localparam logic [5:0] TOP_STRIDE    = 6'd60;
  localparam logic [5:0] FIRST_BRACKET = 6'd8;
  localparam logic [5:0] FINE_MAX      = 6'd32;
  localparam logic [5:0] FINE_MID      = 6'd16;
  localparam logic [2:0] LAST_DECISION = 3'd4;
  localparam logic [5:0] K_MIN         = 6'd12;
  localparam logic [5:0] K_MAX         = 6'd30;

  localparam logic [2:0] MOVE_HOLD     = 3'd0;
  localparam logic [2:0] MOVE_UP_ONE   = 3'd1;
  localparam logic [2:0] MOVE_UP_TWO   = 3'd2;
  localparam logic [2:0] MOVE_DOWN_ONE = 3'd7;
  localparam logic [2:0] MOVE_DOWN_TWO = 3'd6;

  logic [3:0] state_q;
  logic [3:0] state_d;
  logic       seen_lag_q;
  logic       seen_lag_d;
  logic [5:0] lock_tap_q;
  logic [5:0] lock_tap_d;
  logic [5:0] first_point_q;
  logic [5:0] first_point_d;
  logic       calibrating_q;
  logic       calibrating_d;
  logic [2:0] count_q;
  logic [2:0] count_d;
  logic       all_lag_q;
  logic       all_lag_d;
  logic       all_lead_q;
  logic       all_lead_d;
  logic [5:0] result_q;
  logic [5:0] result_d;
  logic       result_end_q;
  logic       result_end_d;
  logic [5:0] last_coarse_q;
  logic [5:0] last_coarse_d;
  logic       learn_up_q;
  logic       learn_up_d;
  logic       outward_q;
  logic       outward_d;
  logic [5:0] edge_q;
  logic [5:0] edge_d;
  logic [5:0] search_up_q;
  logic [5:0] search_down_q;
  logic [5:0] bound_low_q;
  logic [5:0] bound_high_q;
  logic [5:0] near_low_q;
  logic [5:0] near_high_q;
  logic       first_beyond_q;
  logic [10:0] checks_here_q;
  logic [10:0] checks_up_q;
  logic [10:0] checks_down_q;
  logic [10:0] checks_q;
  logic [10:0] checks_d;
  logic [5:0] first_offset;
  logic [5:0] first_above;
  logic       result_fits;
  logic       result_top;
  logic       result_beyond;
  logic       result_outside;
  logic       result_near;
  logic       learning;
  logic       decide;
  logic [5:0] search_step;
  logic [5:0] search_next;
  logic [5:0] below_bracket;
  logic [5:0] k_found;
  logic       beyond;
  logic       walk_up;
  logic       first_up;
  logic       range_end;
  logic [5:0] walk_next;
  logic [5:0] k_learned;
  logic [5:0] known_point;
  logic [5:0] k_above;
  logic [5:0] k_estimate;
  logic       k_beyond;
  logic       estimated;

  // step of the fine binary search for each decision
  always_comb begin
    case (count_q)
      3'd0:    search_step = 6'd8;
      3'd1:    search_step = 6'd4;
      3'd2:    search_step = 6'd2;
      default: search_step = 6'd1;
    endcase
  end

  // search arithmetic
  assign decide        = active & fresh & ~busy;
  assign search_next   = lag_vote ? search_up_q : search_down_q;
  assign below_bracket = lag_vote ? coarse : coarse - 6'd1;
  assign k_found       = result_q - first_point_q;
  assign k_measured    = {2'd0, estimated ? k_estimate : (learning ? k_learned : k_found)};
  assign k_estimated   = estimated;

  // Checks of a code the search can end on, from the top bit down: the room
  // up to fine 32 (negative above it), fine 32, 30 or more, outside 12 to 30
  // above the first point, and no farther from fine 16 than the first point.
  function automatic logic [10:0] result_checks(input logic [5:0] point);
    logic [6:0] room;
    room = {1'b0, FINE_MAX} - {1'b0, point};
    return {room,
            point == FINE_MAX,
            point >= K_MAX,
            point < bound_low_q || point > bound_high_q,
            point >= near_low_q && point <= near_high_q};
  endfunction

  // distance of the first point from 16, and the bound on K it gives alone
  assign first_offset = (first_point_q > FINE_MID) ? first_point_q - FINE_MID : FINE_MID - first_point_q;
  assign first_above  = (FINE_MAX - first_point_q > first_point_q) ? FINE_MAX - first_point_q : first_point_q;

  // checks of the result that ends the search
  assign result_fits    = ~checks_q[10] & (k_value <= {2'd0, checks_q[9:4]});
  assign result_top     = checks_q[3];
  assign result_beyond  = checks_q[2];
  assign result_outside = checks_q[1];
  assign result_near    = checks_q[0];

  // Estimate where K was not measured. The lead at tap c + 1 and fine 0 puts
  // K above f1, and a search at c - 1 that ended at 32 on lags puts it above
  // 32 - f1. K is taken in the middle between that bound and the 30 limit, so
  // the first handoff moves the edge by as few fine steps as the decisions
  // allow.
  assign known_point = calibrating_q ? first_point_q : result_q;
  assign k_above     = (calibrating_q && FINE_MAX - known_point > known_point) ? FINE_MAX - known_point : known_point;
  assign k_estimate  = (k_above >= K_MAX) ? K_MAX : 6'((7'(k_above) + 7'(K_MAX) + 7'd1) >> 1);

  // No decision at one lock point bounds K from above. A fine range shorter
  // than a coarse step (K of 40, f1 = 5) and one that spans it (K of 28,
  // f1 = 5) give the same decisions at c - 1, c and c + 1, so an estimate
  // always counts as wide and K is learned at the first handoff. Only a bound
  // of 30 or more shows at calibration that the range cannot hold K inside 12
  // to 30, and it raises cal_fail there.
  assign k_beyond = calibrating_q ? first_beyond_q : result_beyond;

  // Learning at a handoff made with an unmeasured K. Tracking reached the old
  // tap's end code from outside the dead zone, so that code is the zone's edge
  // on that side (the upper edge for a handoff down). The walk finds the same
  // edge on the new tap, one fine step a decision from the code the handoff
  // left, so the zone's width drops out of K and no edge moves by more than
  // one fine step. Beyond is the decision seen outside that edge.
  assign learning  = (state_q == STATE_WALK) || (state_q == STATE_BACK);
  assign beyond    = learn_up_q ? lag_vote : lead_vote;
  assign walk_up   = learn_up_q ^ outward_q;
  assign first_up  = learn_up_q ^ ~beyond;
  assign range_end = walk_up ? (fine_count == FINE_MAX) : (fine_count == 6'd0);
  assign walk_next = walk_up ? fine_count + 6'd1 : fine_count - 6'd1;
  assign k_learned = learn_up_q ? FINE_MAX - edge_q : edge_q;

  always_comb begin
    state_d       = state_q;
    seen_lag_d    = seen_lag_q;
    lock_tap_d    = lock_tap_q;
    first_point_d = first_point_q;
    calibrating_d = calibrating_q;
    count_d       = count_q;
    all_lag_d     = all_lag_q;
    all_lead_d    = all_lead_q;
    result_d      = result_q;
    result_end_d  = result_end_q;
    last_coarse_d = last_coarse_q;
    learn_up_d    = learn_up_q;
    outward_d     = outward_q;
    edge_d        = edge_q;
    checks_d      = checks_q;
    load          = 1'b0;
    move          = 1'b0;
    move_shift    = MOVE_HOLD;
    move_fine     = fine_count;
    done          = 1'b0;
    fail          = 1'b0;
    k_update      = 1'b0;
    estimated     = 1'b0;

    case (state_q)
      // The loop control reenters the start mode without a launch only after
      // a handoff made with an unmeasured K. The tap just left is the one held
      // while idle.
      STATE_IDLE: begin
        if (active) begin
          learn_up_d = (coarse > last_coarse_q);
          state_d    = STATE_LEARN;
        end else begin
          last_coarse_d = coarse;
        end
      end

      // tap 0, fine 0
      STATE_RESET: begin
        if (active) begin
          load       = 1'b1;
          seen_lag_d = 1'b0;
          state_d    = STATE_COARSE;
        end
      end

      // Strides of two taps at fine 0 until lag turns to lead. A lead before
      // any lag continues through the wrap.
      STATE_COARSE: begin
        if (decide) begin
          if (!lag_vote && seen_lag_q && coarse >= FIRST_BRACKET) begin
            move        = 1'b1;
            move_shift  = MOVE_DOWN_TWO;
            move_fine   = 6'd0;
            state_d     = STATE_STEP_BACK;
          end else if (coarse >= TOP_STRIDE) begin
            fail    = 1'b1;
            state_d = STATE_IDLE;
          end else begin
            move        = 1'b1;
            move_shift  = MOVE_UP_TWO;
            move_fine   = 6'd0;
            seen_lag_d  = lag_vote;
          end
        end
      end

      // one tap above the stride that lagged, which is below the bracket
      STATE_STEP_BACK: begin
        if (active && !busy) begin
          move        = 1'b1;
          move_shift  = MOVE_UP_ONE;
          move_fine   = 6'd0;
          state_d     = STATE_SINGLE;
        end
      end

      // coarse code below the bracket, then the fine search there
      STATE_SINGLE: begin
        if (decide) begin
          move          = 1'b1;
          move_shift    = lag_vote ? MOVE_HOLD : MOVE_DOWN_ONE;
          move_fine     = FINE_MID;
          lock_tap_d    = below_bracket;
          calibrating_d = 1'b0;
          count_d       = 3'd0;
          all_lag_d     = 1'b1;
          all_lead_d    = 1'b1;
          state_d       = STATE_SEARCH;
        end
      end

      // Binary search from fine 16 with steps 8, 4, 2, 1 and 1, which reaches
      // both ends of the range. A decision of neither side stops it.
      STATE_SEARCH: begin
        if (decide) begin
          if (!lag_vote && !lead_vote) begin
            result_d     = fine_count;
            result_end_d = 1'b0;
            checks_d     = checks_here_q;
            state_d      = STATE_FINISH;
          end else begin
            move       = 1'b1;
            move_fine  = search_next;
            all_lag_d  = all_lag_q & lag_vote;
            all_lead_d = all_lead_q & lead_vote;
            count_d    = count_q + 3'd1;
            if (count_q == LAST_DECISION) begin
              result_d     = search_next;
              checks_d     = lag_vote ? checks_up_q : checks_down_q;
              result_end_d = lag_vote ? all_lag_q && search_up_q == FINE_MAX :
                                        all_lead_q && lead_vote && search_down_q == 6'd0;
              state_d      = STATE_FINISH;
            end
          end
        end
      end

      // A search that ran into an end with one answer throughout has measured
      // nothing. At c that means no lock point in range, at c - 1 above 32
      // that K is estimated and learned at the first handoff. Below 0 at c - 1
      // contradicts the point at c and fails on the K range.
      STATE_FINISH: begin
        if (active && !busy) begin
          if (!calibrating_q) begin
            first_point_d = result_q;
            if (result_end_q) begin
              fail    = 1'b1;
              state_d = STATE_IDLE;
            end else if (result_fits) begin
              move          = 1'b1;
              move_shift    = MOVE_DOWN_ONE;
              move_fine     = FINE_MID;
              calibrating_d = 1'b1;
              count_d       = 3'd0;
              all_lag_d     = 1'b1;
              all_lead_d    = 1'b1;
              state_d       = STATE_SEARCH;
            end else if (k_beyond) begin
              fail    = 1'b1;
              state_d = STATE_IDLE;
            end else begin
              k_update  = 1'b1;
              estimated = 1'b1;
              done      = 1'b1;
              state_d   = STATE_IDLE;
            end
          end else if (result_end_q && result_top && k_beyond) begin
            fail    = 1'b1;
            state_d = STATE_IDLE;
          end else if (result_end_q && result_top) begin
            k_update    = 1'b1;
            estimated   = 1'b1;
            move        = 1'b1;
            move_shift  = MOVE_UP_ONE;
            move_fine   = first_point_q;
            state_d     = STATE_PARK;
          end else if (result_outside) begin
            fail    = 1'b1;
            state_d = STATE_IDLE;
          end else begin
            // A tie parks on the higher fine code at c - 1. The loop delay
            // grows as the die warms after start-up at every corner, and
            // tracking then lowers the fine code, so that side keeps the wider
            // headroom. Only the two points measured here enter the rule. A K
            // written through the register decides only whether the search
            // at c - 1 runs.
            k_update = 1'b1;
            if (result_near) begin
              done    = 1'b1;
              state_d = STATE_IDLE;
            end else begin
              move        = 1'b1;
              move_shift  = MOVE_UP_ONE;
              move_fine   = first_point_q;
              state_d     = STATE_PARK;
            end
          end
        end
      end

      STATE_PARK: begin
        if (active && !busy) begin
          done    = 1'b1;
          state_d = STATE_IDLE;
        end
      end

      // First decision on the new tap. From beyond the edge the walk goes
      // inward and stops on the first code that is not beyond it, otherwise it
      // goes outward and steps back from the first code that is.
      STATE_LEARN: begin
        if (!active) begin
          state_d = STATE_IDLE;
        end else if (decide) begin
          outward_d = !beyond;
          edge_d    = fine_count;
          if (first_up ? fine_count == FINE_MAX : fine_count == 6'd0) begin
            fail    = 1'b1;
            state_d = STATE_IDLE;
          end else begin
            move      = 1'b1;
            move_fine = first_up ? fine_count + 6'd1 : fine_count - 6'd1;
            state_d   = STATE_WALK;
          end
        end
      end

      // one fine step a decision
      STATE_WALK: begin
        if (!active) begin
          state_d = STATE_IDLE;
        end else if (decide) begin
          if (beyond != outward_q) begin
            if (outward_q)
              edge_d = fine_count;
            if (range_end) begin
              fail    = 1'b1;
              state_d = STATE_IDLE;
            end else begin
              move      = 1'b1;
              move_fine = walk_next;
            end
          end else begin
            // Inward the present code is the edge. Outward the last one was,
            // and the code returns to it.
            if (!outward_q)
              edge_d = fine_count;
            state_d = STATE_BACK;
            if (outward_q) begin
              move      = 1'b1;
              move_fine = edge_q;
            end
          end
        end
      end

      STATE_BACK: begin
        if (!active) begin
          state_d = STATE_IDLE;
        end else if (!busy) begin
          // A K outside 12 to 30 is still the line's, so it is written,
          // and the failure is reported.
          state_d  = STATE_IDLE;
          k_update = 1'b1;
          if (k_learned < K_MIN || k_learned > K_MAX)
            fail = 1'b1;
          else
            done = 1'b1;
        end
      end

      default: ;
    endcase

    if (launch)
      state_d = STATE_RESET;
  end

  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      state_q       <= STATE_IDLE;
      seen_lag_q    <= 1'b0;
      lock_tap_q    <= 6'd0;
      first_point_q <= 6'd0;
      calibrating_q <= 1'b0;
      count_q       <= 3'd0;
      all_lag_q     <= 1'b0;
      all_lead_q    <= 1'b0;
      result_q      <= 6'd0;
      result_end_q  <= 1'b0;
      last_coarse_q <= 6'd0;
      learn_up_q    <= 1'b0;
      outward_q     <= 1'b0;
      edge_q        <= 6'd0;
      checks_q      <= 11'd0;
    end else begin
      state_q       <= state_d;
      seen_lag_q    <= seen_lag_d;
      lock_tap_q    <= lock_tap_d;
      first_point_q <= first_point_d;
      calibrating_q <= calibrating_d;
      count_q       <= count_d;
      all_lag_q     <= all_lag_d;
      all_lead_q    <= all_lead_d;
      result_q      <= result_d;
      result_end_q  <= result_end_d;
      last_coarse_q <= last_coarse_d;
      learn_up_q    <= learn_up_d;
      outward_q     <= outward_d;
      edge_q        <= edge_d;
      checks_q      <= checks_d;
    end
  end

  // Search moves and result checks, worked out ahead. The next fine codes are
  // registered from the present code and step, the bounds from the first
  // point, and the checks of each code the search can end on from those. A
  // code move blanks the decisions for four cycles and the first point rests
  // through the whole second search, so every register is current at the
  // decision that uses it.
  always_ff @(posedge clk_div or negedge rst_n) begin
    if (!rst_n) begin
      search_up_q    <= 6'd0;
      search_down_q  <= 6'd0;
      bound_low_q    <= 6'd0;
      bound_high_q   <= 6'd0;
      near_low_q     <= 6'd0;
      near_high_q    <= 6'd0;
      first_beyond_q <= 1'b0;
      checks_here_q  <= 11'd0;
      checks_up_q    <= 11'd0;
      checks_down_q  <= 11'd0;
    end else begin
      search_up_q    <= fine_count + search_step;
      search_down_q  <= fine_count - search_step;
      bound_low_q    <= first_point_q + K_MIN;
      bound_high_q   <= first_point_q + K_MAX;
      near_low_q     <= FINE_MID - first_offset;
      near_high_q    <= FINE_MID + first_offset;
      first_beyond_q <= (first_above >= K_MAX);
      checks_here_q  <= result_checks(fine_count);
      checks_up_q    <= result_checks(search_up_q);
      checks_down_q  <= result_checks(search_down_q);
    end
  end

endmodule
