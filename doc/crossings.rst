Crossings
=========

The corners of the specification are typical, slow_hot (ss, 125 C, 1.08 V) and fast_cold (ff, -40 C, 1.32 V). The ranges also allow ss at -40 C and 1.08 V, ff at 125 C and 1.08 V, and ss transistors with bcs passives against ff with wcs. Each block's shortest bench runs once at these crossings before the corners count as closed. A miss is mended and kept as a row, or listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1

   * - Block
     - Study
     - Crossing
     - Figure
     - Against
     - Result
   * - ``sar8_core``, plain sampling switch
     - ``make studies`` (``benches/studies/core_settle.py`` on the extracted core)
     - ss, -40 C, 1.08 V
     - -4.6787 LSB at an input of 0.5 mV after negative full scale; -0.1543 LSB at 177.715 mV
     - LSB/2
     - Missed. Near mid-scale the plain gate leaves the sample more than LSB/2 short in every conversion and not only after full scale, so with it the converter also fails steady conversion at this crossing. ``sar8_sample_boot`` becomes the switch of the signed-off ADC (Sampling switches and core, Settling from opposite full scale); open as ``hearthlay:review:settle_from_full_scale``
   * - ``sar8_comparator``
     - ``make sizing`` (the tail searched at slow_hot and at ss, -40 C, 1.08 V)
     - ss, -40 C, 1.08 V
     - the tail that each corner needs (Comparator sizing)
     - 60 ns of summed decision time
     - The width is searched at both corners and the wider kept (run ``sizing-ce1846de8f``)

The other crossings (ff at 125 C and 1.08 V, and the mixed device and passive corners) and the other blocks' benches at ss, -40 C have not been run; they are open as ``hearthlay:study:crossings``.
