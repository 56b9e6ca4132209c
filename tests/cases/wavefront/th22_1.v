// test input for tests/wavefront.test: a th22_1 model that does not compile
module th22_1 (A, B, Z);
    input A, B
    output Z;
endmodule
