#======================================================================
# cells.il    Yosys $alu and $fa cases of the adder map proof
#======================================================================

module \alu_outputs
  wire width 6 input 1 \a
  wire width 4 input 2 \b
  wire input 3 \ci
  wire width 7 output 4 \x
  wire width 7 output 5 \y
  wire width 7 output 6 \co
  cell $alu \u
    parameter \A_SIGNED 1
    parameter \B_SIGNED 1
    parameter \A_WIDTH 6
    parameter \B_WIDTH 4
    parameter \Y_WIDTH 7
    connect \A \a
    connect \B \b
    connect \CI \ci
    connect \BI 1'0
    connect \X \x
    connect \Y \y
    connect \CO \co
  end
end
module \alu_signed_carry
  wire width 3 input 1 \a
  wire width 5 input 2 \b
  wire width 6 output 4 \x
  wire width 6 output 5 \y
  wire width 6 output 6 \co
  cell $alu \u
    parameter \A_SIGNED 1
    parameter \B_SIGNED 1
    parameter \A_WIDTH 3
    parameter \B_WIDTH 5
    parameter \Y_WIDTH 6
    connect \A \a
    connect \B \b
    connect \CI 1'1
    connect \BI 1'0
    connect \X \x
    connect \Y \y
    connect \CO \co
  end
end
module \alu_constant
  wire width 4 input 1 \a
  wire width 5 output 4 \x
  wire width 5 output 5 \y
  wire width 5 output 6 \co
  cell $alu \u
    parameter \A_SIGNED 0
    parameter \B_SIGNED 0
    parameter \A_WIDTH 4
    parameter \B_WIDTH 4
    parameter \Y_WIDTH 5
    connect \A \a
    connect \B 4'1010
    connect \CI 1'0
    connect \BI 1'0
    connect \X \x
    connect \Y \y
    connect \CO \co
  end
end
module \alu_truncated
  wire width 6 input 1 \a
  wire width 6 input 2 \b
  wire input 3 \ci
  wire width 3 output 4 \x
  wire width 3 output 5 \y
  wire width 3 output 6 \co
  cell $alu \u
    parameter \A_SIGNED 1
    parameter \B_SIGNED 1
    parameter \A_WIDTH 6
    parameter \B_WIDTH 6
    parameter \Y_WIDTH 3
    connect \A \a
    connect \B \b
    connect \CI \ci
    connect \BI 1'0
    connect \X \x
    connect \Y \y
    connect \CO \co
  end
end
module \alu_subtract
  wire width 4 input 1 \a
  wire width 4 input 2 \b
  wire input 3 \bi
  wire width 4 output 4 \x
  wire width 4 output 5 \y
  wire width 4 output 6 \co
  cell $alu \u
    parameter \A_SIGNED 0
    parameter \B_SIGNED 0
    parameter \A_WIDTH 4
    parameter \B_WIDTH 4
    parameter \Y_WIDTH 4
    connect \A \a
    connect \B \b
    connect \CI \bi
    connect \BI \bi
    connect \X \x
    connect \Y \y
    connect \CO \co
  end
end
module \alu_zeros
  wire width 4 input 1 \a
  wire width 4 input 2 \b
  wire width 8 output 4 \x
  wire width 8 output 5 \y
  wire width 8 output 6 \co
  cell $alu \u
    parameter \A_SIGNED 0
    parameter \B_SIGNED 0
    parameter \A_WIDTH 8
    parameter \B_WIDTH 8
    parameter \Y_WIDTH 8
    connect \A { 1'0 \a [3] \a [2] \a [1] 1'0 \a [0] 1'0 1'0 }
    connect \B { \b [3] \b [2] \b [1] 1'0 1'0 \b [0] 1'0 1'0 }
    connect \CI 1'0
    connect \BI 1'0
    connect \X \x
    connect \Y \y
    connect \CO \co
  end
end
module \fa_constants
  wire width 4 input 1 \a
  wire width 4 input 2 \b
  wire width 4 input 3 \c
  wire width 8 output 4 \x
  wire width 8 output 5 \y
  cell $fa \u
    parameter \WIDTH 8
    connect \A { \a [3] 1'0 1'1 \a [2] 1'0 1'0 \a [1:0] }
    connect \B { 1'0 \b [3] 1'1 1'0 1'x \b [2:0] }
    connect \C { 1'0 1'0 \c [3] 1'1 1'0 \c [2] 1'0 \c [0] }
    connect \X \x
    connect \Y \y
  end
end
module \fa_chain
  wire width 4 input 1 \a
  wire width 4 input 2 \b
  wire width 4 output 4 \x
  wire width 4 output 5 \y
  wire width 4 \t
  wire width 4 \s
  cell $fa \first
    parameter \WIDTH 4
    connect \A \a
    connect \B { 2'00 \b [1:0] }
    connect \C 4'0000
    connect \X \t
    connect \Y \s
  end
  cell $fa \second
    parameter \WIDTH 4
    connect \A \s
    connect \B \t
    connect \C { \b [3:2] 2'00 }
    connect \X \x
    connect \Y \y
  end
end
