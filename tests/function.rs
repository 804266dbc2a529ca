use std::collections::BTreeMap;

use pesto::function::{read_model, Expr, Model};

const PINS: [&str; 5] = ["a", "b", "c", "d", "e"];

fn pin(name: &str) -> Box<Expr> {
    Box::new(Expr::Pin(name.to_string()))
}

fn state(pins: &[&str], code: usize) -> BTreeMap<String, bool> {
    pins.iter().enumerate().map(|(bit, pin)| (pin.to_string(), code >> bit & 1 == 1)).collect()
}

/// Model `t` with inputs a to e and the single output y.
fn single(body: &str) -> Model {
    let text = format!("module t (y, a, b, c, d, e);\n  output y;\n  input a, b, c, d, e;\n{body}\nendmodule\n");
    read_model(&text).unwrap_or_else(|error| panic!("{body}: {error}"))
}

fn output(body: &str) -> Expr {
    single(body).outputs[0].1.clone()
}

fn assert_table(expr: &Expr, label: &str, reference: impl Fn(&[bool]) -> bool) {
    for code in 0..1 << PINS.len() {
        let state = state(&PINS, code);
        let values: Vec<bool> = PINS.iter().map(|pin| state[*pin]).collect();
        assert_eq!(expr.eval(&state), Ok(reference(&values)), "{label} at {state:?}");
    }
}

fn refused(text: &str, fragment: &str) {
    match read_model(text) {
        Ok(model) => panic!("accepted, expected an error with {fragment:?}: {model:?}"),
        Err(error) => assert!(error.contains(fragment), "{error:?} lacks {fragment:?}"),
    }
}

// Committed models

#[test]
fn inverter_model_is_not_a() {
    let model = read_model(&std::fs::read_to_string("cells/pesto_inv_1.v").unwrap()).unwrap();
    assert_eq!(model.name, "pesto_inv_1");
    assert_eq!(model.inputs, ["A"]);
    assert_eq!(model.outputs, [("Y".to_string(), Expr::Not(pin("A")))]);
    assert_eq!(model.outputs[0].1.liberty(), "!A");
}

#[test]
fn mux2i_model_inverts_the_selected_input() {
    let model = read_model(&std::fs::read_to_string("cells/pesto_mux2i_1.v").unwrap()).unwrap();
    assert_eq!(model.name, "pesto_mux2i_1");
    assert_eq!(model.inputs, ["A0", "A1", "S"]);
    assert_eq!(model.outputs.len(), 1);
    let (name, y) = &model.outputs[0];
    assert_eq!(name, "Y");
    assert_eq!(y.pins(), ["A0", "A1", "S"]);
    for code in 0..8 {
        let state = state(&["A0", "A1", "S"], code);
        let selected = if state["S"] { state["A1"] } else { state["A0"] };
        assert_eq!(y.eval(&state), Ok(!selected), "{state:?}");
    }
    assert_eq!(y.liberty(), "(S&!A1)|(!S&!A0)");
}

// Precedence

#[test]
fn and_binds_tighter_than_or() {
    let y = output("  assign y = a | b & c;");
    assert_eq!(y, Expr::Or(pin("a"), Box::new(Expr::And(pin("b"), pin("c")))));
}

#[test]
fn xor_binds_tighter_than_or() {
    let y = output("  assign y = a ^ b | c;");
    assert_eq!(y, Expr::Or(Box::new(Expr::Xor(pin("a"), pin("b"))), pin("c")));
}

#[test]
fn and_binds_tighter_than_xor() {
    assert_table(&output("  assign y = a ^ b & c;"), "a ^ b & c", |v| v[0] ^ (v[1] & v[2]));
    assert_table(&output("  assign y = a & b ^ c;"), "a & b ^ c", |v| (v[0] & v[1]) ^ v[2]);
}

#[test]
fn not_binds_tighter_than_and() {
    let y = output("  assign y = ~a & b;");
    assert_eq!(y, Expr::And(Box::new(Expr::Not(pin("a"))), pin("b")));
    assert_table(&output("  assign y = !a & !!b;"), "!a & !!b", |v| !v[0] & v[1]);
}

#[test]
fn nested_conditionals_group_to_the_right() {
    let y = output("  assign y = a ? b : c ? d : e;");
    assert_eq!(y, Expr::Mux(pin("a"), pin("b"), Box::new(Expr::Mux(pin("c"), pin("d"), pin("e")))));
    assert_table(&output("  assign y = a ? b ? c : d : e;"), "a ? b ? c : d : e", |v| {
        if v[0] {
            if v[1] {
                v[2]
            } else {
                v[3]
            }
        } else {
            v[4]
        }
    });
    assert_table(&output("  assign y = a | b ? c : d;"), "a | b ? c : d", |v| if v[0] | v[1] { v[2] } else { v[3] });
}

#[test]
fn xnor_and_logical_operators() {
    assert_table(&output("  assign y = a ~^ b;"), "a ~^ b", |v| v[0] == v[1]);
    assert_table(&output("  assign y = a ^~ b ^ c;"), "a ^~ b ^ c", |v| (v[0] == v[1]) ^ v[2]);
    assert_table(&output("  assign y = a && b || c;"), "a && b || c", |v| (v[0] & v[1]) | v[2]);
    assert_table(&output("  assign y = a | b && c;"), "a | b && c", |v| (v[0] | v[1]) & v[2]);
    assert_table(&output("  assign y = a || b && c | d;"), "a || b && c | d", |v| v[0] | (v[1] & (v[2] | v[3])));
}

#[test]
fn parentheses_and_constants() {
    assert_table(&output("  assign y = (a | b) & c;"), "(a | b) & c", |v| (v[0] | v[1]) & v[2]);
    assert_table(&output("  assign y = ~(a & (b | 1'b0));"), "~(a & (b | 1'b0))", |v| !(v[0] & v[1]));
    assert_eq!(output("  assign y = 1'b1;"), Expr::Const(true));
    assert_eq!(output("  assign y = 1'B0;").liberty(), "0");
}

// Gate primitives

#[test]
fn each_gate_primitive() {
    type Reference = fn(&[bool]) -> bool;
    let cases: [(&str, Reference); 8] = [
        ("not", |v| !v[0]),
        ("buf", |v| v[0]),
        ("and", |v| v[0] & v[1] & v[2]),
        ("or", |v| v[0] | v[1] | v[2]),
        ("nand", |v| !(v[0] & v[1] & v[2])),
        ("nor", |v| !(v[0] | v[1] | v[2])),
        ("xor", |v| v[0] ^ v[1] ^ v[2]),
        ("xnor", |v| !(v[0] ^ v[1] ^ v[2])),
    ];
    for (gate, reference) in cases {
        let terminals = if gate == "not" || gate == "buf" { "y, a" } else { "y, a, b, c" };
        assert_table(&output(&format!("  {gate} g0 ({terminals});")), gate, reference);
        assert_table(&output(&format!("  {gate} ({terminals});")), gate, reference);
    }
}

#[test]
fn gate_statement_with_two_instances() {
    let model = read_model(
        "module t (y, z, a, b);\n  output y, z;\n  input a, b;\n  nand g0 (y, a, b), g1 (z, a, ~b);\nendmodule\n",
    )
    .unwrap();
    assert_eq!(model.outputs[0].1, Expr::Not(Box::new(Expr::And(pin("a"), pin("b")))));
    assert_eq!(model.outputs[1].1, Expr::Not(Box::new(Expr::And(pin("a"), Box::new(Expr::Not(pin("b")))))));
}

// Wires

#[test]
fn wires_are_substituted_through_two_levels() {
    let model = single("  wire w1, w2;\n  assign w1 = ~a;\n  and g0 (w2, w1, b);\n  assign y = w2 | c;");
    let y = &model.outputs[0].1;
    assert_eq!(y.pins(), ["a", "b", "c"]);
    assert_table(y, "w2 | c", |v| (!v[0] & v[1]) | v[2]);
}

#[test]
fn output_read_by_another_output_is_substituted() {
    let model =
        read_model("module t (y, z, a);\n  output y, z;\n  input a;\n  assign z = ~y;\n  buf (y, a);\nendmodule\n")
            .unwrap();
    assert_eq!(model.outputs, [("y".to_string(), Expr::Pin("a".into())), ("z".to_string(), Expr::Not(pin("a")))]);
}

#[test]
fn port_may_also_be_declared_a_wire() {
    let model =
        read_model("module t (Y, A);\n  output Y;\n  input wire A;\n  wire Y;\n  not (Y, A);\nendmodule\n").unwrap();
    assert_eq!(model.outputs[0].1, Expr::Not(pin("A")));
}

#[test]
fn comments_and_directives_are_skipped() {
    let text = "`timescale 1ns / 1ps\n`celldefine\n/* block\n   comment */ module t (Y, /* inline */ A); // trailing\n  output Y;\n  input A;\n  assign Y = /* x */ A;\nendmodule\n`endcelldefine\n";
    assert_eq!(read_model(text).unwrap().outputs[0].1, Expr::Pin("A".into()));
}

// Liberty text and evaluation

#[test]
fn liberty_text_parenthesises_mixed_operators() {
    assert_eq!(output("  assign y = (a ^ b) & c;").liberty(), "(a^b)&c");
    assert_eq!(output("  assign y = ~(a & b & c);").liberty(), "!(a&b&c)");
    assert_eq!(output("  assign y = a | b & c;").liberty(), "a|(b&c)");
    assert_eq!(output("  assign y = a ~^ b;").liberty(), "!(a^b)");
    assert_eq!(output("  assign y = a | b ? c : d;").liberty(), "((a|b)&c)|(!(a|b)&d)");
}

#[test]
fn liberty_text_keeps_the_function() {
    // Without constants, the Liberty text is also Verilog with the same meaning
    for body in
        ["a | b & c", "a ^ b | c & ~d", "a ? b ? c : d : e", "(a ? b : c) ^ (d ? ~e : a)", "~(a ~^ b) & (c || d)"]
    {
        let expr = output(&format!("  assign y = {body};"));
        let again = output(&format!("  assign y = {};", expr.liberty()));
        for code in 0..1 << PINS.len() {
            let state = state(&PINS, code);
            assert_eq!(again.eval(&state), expr.eval(&state), "{body} as {} at {state:?}", expr.liberty());
        }
    }
}

#[test]
fn eval_names_a_missing_pin() {
    let y = output("  assign y = a & b;");
    let error = y.eval(&state(&["a"], 1)).unwrap_err();
    assert!(error.contains('b'), "{error}");
}

// Refusals

const INVERTER: &str = "module t (Y, A);\n  output Y;\n  input A;\n  not (Y, A);\nendmodule\n";

#[test]
fn refuses_a_second_module() {
    refused(&format!("{INVERTER}{}", INVERTER.replace("module t", "module u")), "second module");
    refused("module t (Y, A);\n  output Y;\n  input A;\n  module u;\nendmodule\n", "second module");
}

#[test]
fn refuses_vector_ports_and_buses() {
    refused("module t (Y, A);\n  output Y;\n  input [1:0] A;\n  assign Y = A;\nendmodule\n", "vector");
    refused("module t (Y, A);\n  output Y;\n  input A;\n  wire [3:0] w;\n  assign Y = A;\nendmodule\n", "bus");
    refused("module t (Y, A);\n  output Y;\n  input A;\n  assign Y = A[0];\nendmodule\n", "vector");
}

#[test]
fn refuses_reg() {
    refused("module t (Y, A);\n  output Y;\n  input A;\n  reg Y;\n  not (Y, A);\nendmodule\n", "`reg`");
    refused("module t (Y, A);\n  output reg Y;\n  input A;\nendmodule\n", "`reg`");
}

#[test]
fn refuses_always_block() {
    refused("module t (Y, A);\n  output Y;\n  input A;\n  always @(*) Y = ~A;\nendmodule\n", "`always`");
}

#[test]
fn refuses_unknown_primitives_and_instances() {
    refused(
        "module t (Y, A, E);\n  output Y;\n  input A, E;\n  tranif1 t0 (Y, A, E);\nendmodule\n",
        "primitive `tranif1`",
    );
    refused(
        "module t (Y, A);\n  output Y;\n  input A;\n  sky130_fd_sc_hd__inv_1 u0 (.Y(Y), .A(A));\nendmodule\n",
        "unknown primitive or module instance `sky130_fd_sc_hd__inv_1`",
    );
}

#[test]
fn refuses_undeclared_identifiers() {
    refused("module t (Y, A);\n  output Y;\n  input A;\n  assign Y = A & B;\nendmodule\n", "undeclared identifier `B`");
    refused("module t (Y, A);\n  output Y;\n  input A;\n  assign Y = A;\n  assign w = A;\nendmodule\n", "undeclared");
}

#[test]
fn refuses_undriven_wire() {
    refused(
        "module t (Y, A);\n  output Y;\n  input A;\n  wire w;\n  assign Y = A & w;\nendmodule\n",
        "wire `w` is undriven",
    );
    refused("module t (Y, A);\n  output Y;\n  input A;\n  wire w;\n  assign Y = A;\nendmodule\n", "undriven");
}

#[test]
fn refuses_a_net_driven_twice() {
    refused("module t (Y, A);\n  output Y;\n  input A;\n  not (Y, A);\n  assign Y = A;\nendmodule\n", "driven twice");
    refused("module t (Y, A);\n  output Y;\n  input A;\n  assign Y = A, Y = ~A;\nendmodule\n", "driven twice");
}

#[test]
fn refuses_a_driven_input() {
    refused(
        "module t (Y, A);\n  output Y;\n  input A;\n  assign A = 1'b0;\n  assign Y = A;\nendmodule\n",
        "input `A` is driven",
    );
}

#[test]
fn refuses_a_combinational_loop() {
    refused(
        "module t (Y, A);\n  output Y;\n  input A;\n  wire p, q;\n  assign p = q & A;\n  assign q = ~p;\n  assign Y = p;\nendmodule\n",
        "combinational loop",
    );
    refused(
        "module t (Y, A);\n  output Y;\n  input A;\n  wire p;\n  assign p = ~p;\n  assign Y = A;\nendmodule\n",
        "p -> p",
    );
    refused("module t (Y, A);\n  output Y;\n  input A;\n  assign Y = Y | A;\nendmodule\n", "combinational loop");
}

#[test]
fn refuses_an_output_never_driven() {
    refused(
        "module t (Y, Z, A);\n  output Y, Z;\n  input A;\n  not (Y, A);\nendmodule\n",
        "output `Z` is never driven",
    );
    refused("module t (A);\n  input A;\nendmodule\n", "no outputs");
}

#[test]
fn refuses_an_input_declared_twice() {
    refused("module t (Y, A);\n  output Y;\n  input A;\n  input A;\n  not (Y, A);\nendmodule\n", "declared twice");
    refused("module t (Y, A);\n  output Y;\n  input A, A;\n  not (Y, A);\nendmodule\n", "declared twice");
    refused("module t (Y, A);\n  output Y;\n  input A;\n  output A;\n  not (Y, A);\nendmodule\n", "declared twice");
}

#[test]
fn refuses_an_empty_file() {
    refused("", "empty file");
    refused("// nothing\n`timescale 1ns / 1ps\n/* still nothing */\n", "empty file");
}

#[test]
fn refuses_unbalanced_parentheses() {
    refused("module t (Y, A);\n  output Y;\n  input A;\n  assign Y = ~(A;\nendmodule\n", "unbalanced parentheses");
    refused("module t (Y, A);\n  output Y;\n  input A;\n  assign Y = ~A);\nendmodule\n", "unbalanced parentheses");
    refused("module t (Y, A;\n  output Y;\n  input A;\n  not (Y, A);\nendmodule\n", "unbalanced parentheses");
    refused("module t (Y, A);\n  output Y;\n  input A;\n  not (Y, A;\nendmodule\n", "unbalanced parentheses");
}

#[test]
fn refuses_a_specify_block() {
    refused(
        "module t (Y, A);\n  output Y;\n  input A;\n  not (Y, A);\n  specify\n    (A => Y) = (0.1, 0.1);\n  endspecify\nendmodule\n",
        "`specify`",
    );
}

#[test]
fn refuses_other_statements() {
    let extras = [
        ("initial Y = 1'b0;", "`initial`"),
        ("parameter W = 1;", "`parameter`"),
        ("supply1 vdd;", "`supply1`"),
        ("inout B;", "`inout`"),
        ("wire w = A;", "`wire w = ...`"),
        ("assign #1 Y = A;", "delays"),
        ("assign Y = 1;", "number `1`"),
        ("assign Y = A == 1'b1;", "operator `==` is not understood"),
        ("assign Y = A ~& A;", "operator `~&` is not understood"),
        ("assign Y = &A;", "expected an operand, found `&`"),
        ("assign Y = {A};", "concatenation"),
        ("assign Y = f(A);", "function call"),
        ("not #1 (Y, A);", "delays"),
        ("not (Y, A, A);", "exactly one input"),
        ("and (Y, A);", "at least two inputs"),
        ("wire and;", "keyword"),
        ("; assign Y = A;", "`;`"),
    ];
    for (extra, fragment) in extras {
        refused(&format!("module t (Y, A);\n  output Y;\n  input A;\n  {extra}\nendmodule\n"), fragment);
    }
}

#[test]
fn refuses_a_header_that_differs_from_the_declarations() {
    refused("module t (Y);\n  output Y;\n  input A;\n  not (Y, A);\nendmodule\n", "input `A` is missing");
    refused("module t;\n  output Y;\n  input A;\n  not (Y, A);\nendmodule\n", "missing from the module header");
    refused("module t (Y, A, B);\n  output Y;\n  input A;\n  not (Y, A);\nendmodule\n", "port `B`");
    refused(
        "module t (Y, A, w);\n  output Y;\n  input A;\n  wire w;\n  assign w = A;\n  not (Y, w);\nendmodule\n",
        "port `w`",
    );
    refused("module t (Y, A, A);\n  output Y;\n  input A;\n  not (Y, A);\nendmodule\n", "listed twice");
    refused("module t (output Y, input A);\n  not (Y, A);\nendmodule\n", "module header");
}

#[test]
fn refuses_garbled_input() {
    for text in [
        "this is not a verilog model",
        "module t (Y, A)\n  output Y;\n  input A;\n  not (Y, A);\nendmodule\n",
        "module t (Y, A);\n  output Y\n  input A;\n  not (Y, A);\nendmodule\n",
        "module t (Y, A);\n  output Y;\n  input A;\n  not (Y, A);\n",
        "module t (Y, A);\n  output Y;\n  input A;\n  assign Y = A &;\nendmodule\n",
        "module t (Y, A);\n  output Y;\n  input A;\n  assign Y = A ? A;\nendmodule\n",
        "module t (Y, A);\n  output Y;\n  input A;\n  not (Y, A);\nendmodule\nextra\n",
        "module t (Y, A);\n  output Y;\n  input A;\n  /* open\n  not (Y, A);\nendmodule\n",
        "`define X 1\nmodule t (Y, A);\n  output Y;\n  input A;\n  not (Y, A);\nendmodule\n",
        "module t (Y, \\A );\n  output Y;\n  input \\A ;\n  not (Y, \\A );\nendmodule\n",
        "\u{0}\u{1}\u{7f}",
        "module t (Y, A);\n  output Y;\n  input A;\n  not (Y, A) endmodule\n",
    ] {
        assert!(read_model(text).is_err(), "accepted {text:?}");
    }
}

#[test]
fn errors_give_the_line() {
    let error =
        read_model("module t (Y, A);\n  output Y;\n  input A;\n\n  always @(*) Y = A;\nendmodule\n").unwrap_err();
    assert!(error.starts_with("line 5:"), "{error}");
}

// Three-state outputs

#[test]
fn three_state_primitives_give_a_function_and_an_enable() {
    let text = std::fs::read_to_string("cells/pesto_einv_1.v").unwrap();
    let model = read_model(&text).unwrap();
    assert_eq!(model.inputs, ["A", "TE"]);
    assert_eq!(model.outputs, [("Z".to_string(), Expr::Not(pin("A")))]);
    assert_eq!(model.enables[&"Z".to_string()], Expr::Pin("TE".into()));

    let body = |gate: &str| format!("module t (y, a, e);\n  output y;\n  input a, e;\n  wire n;\n  assign n = ~e;\n  {gate} g (y, a, n);\nendmodule\n");
    for (gate, inverted, active_high) in [("bufif1", false, true), ("bufif0", false, false), ("notif1", true, true), ("notif0", true, false)] {
        let model = read_model(&body(gate)).unwrap();
        let function = &model.outputs[0].1;
        let enable = &model.enables[&"y".to_string()];
        for (a, e) in [(false, false), (false, true), (true, false), (true, true)] {
            let state = BTreeMap::from([("a".to_string(), a), ("e".to_string(), e)]);
            assert_eq!(function.eval(&state).unwrap(), a ^ inverted, "{gate}");
            // The control input is n = !e
            assert_eq!(enable.eval(&state).unwrap(), !e == active_high, "{gate}");
            assert_eq!(model.driven("y", &state).unwrap(), !e == active_high, "{gate}");
        }
    }

    let plain = read_model(&std::fs::read_to_string("cells/pesto_inv_1.v").unwrap()).unwrap();
    assert!(plain.enables.is_empty());
}

#[test]
fn a_three_state_net_must_be_an_output_read_by_nothing() {
    let head = "module t (y, z, a, e);\n  output y, z;\n  input a, e;\n";
    refused(&format!("{head}  wire w;\n  bufif1 (w, a, e);\n  assign y = w;\n  assign z = a;\nendmodule\n"), "is not an output");
    refused(&format!("{head}  bufif1 (y, a, e);\n  assign z = ~y;\nendmodule\n"), "is read inside the model");
    refused(&format!("{head}  bufif1 (y, a);\n  assign z = a;\nendmodule\n"), "one data input and one control input");
    refused(&format!("{head}  notif1 (y, a, e, a);\n  assign z = a;\nendmodule\n"), "one data input and one control input");
    refused(&format!("{head}  bufif1 (y, a, e);\n  bufif0 (y, a, e);\n  assign z = a;\nendmodule\n"), "driven twice");
}
