module \gates
  wire input 1 \a
  wire input 2 \b
  wire input 3 \c
  wire input 4 \d
  wire input 5 \s
  wire output 6 \y_not
  wire output 7 \y_ornot
  wire output 8 \y_nand
  wire output 9 \y_aoi3
  wire output 10 \y_aoi4
  wire output 11 \y_xnor
  wire output 12 \y_mux
  cell $_NOT_ \g1
    connect \A \a
    connect \Y \y_not
  end
  cell $_ORNOT_ \g2
    connect \A \a
    connect \B \b
    connect \Y \y_ornot
  end
  cell $_NAND_ \g3
    connect \A \a
    connect \B \b
    connect \Y \y_nand
  end
  cell $_AOI3_ \g4
    connect \A \a
    connect \B \b
    connect \C \c
    connect \Y \y_aoi3
  end
  cell $_AOI4_ \g5
    connect \A \a
    connect \B \b
    connect \C \c
    connect \D \d
    connect \Y \y_aoi4
  end
  cell $_XNOR_ \g6
    connect \A \a
    connect \B \b
    connect \Y \y_xnor
  end
  cell $_MUX_ \g7
    connect \A \a
    connect \B \b
    connect \S \s
    connect \Y \y_mux
  end
end
