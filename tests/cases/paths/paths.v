module paths (a, b, c, d, e, f, g, h, k, x, y, z, w, v);
  input a, b, c, d, e, f, g, h, k;
  output x, y, z, w, v;
  wire select, low, high, parity, aoi;

  // parity tree
  assign x = ~(~(a ^ b) ^ ~(c ^ d));

  // or-not tree
  assign y = (e | ~f) | ~(g | ~h);

  // multiplexer with derived select and data
  assign select = ~(a ^ e);
  assign low = b | ~g;
  assign high = ~(c ^ h);
  assign z = select ? high : low;

  // parity into a strong buffer
  assign parity = ~(~(d ^ f) ^ (b | ~h));
  (* keep *) sg13g2_buf_8 drive (.A(parity), .X(w));

  // and-or-invert into a strong buffer
  assign aoi = ~((~(a ^ b) & (c | ~d)) | (~(e ^ f) & (g | ~h)) | k);
  (* keep *) sg13g2_buf_8 spread (.A(aoi), .X(v));
endmodule
