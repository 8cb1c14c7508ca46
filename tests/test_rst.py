from posxtal import rst


def test_list_table_keeps_every_cell_and_no_trailing_space():
    lines = rst.list_table(["Corner", "Figure"], [["tt", 1.5], ["ss_cold", ""]])
    assert lines == [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Figure",
                     "   * - tt", "     - 1.5", "   * - ss_cold", "     -", ""]
