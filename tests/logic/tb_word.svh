// ------------------------------------------------------------------------------------------------
// tb_word.svh  Code word decode shared by the logic testbenches
// ------------------------------------------------------------------------------------------------

    function automatic int word_c(input logic [19:0] w);
        return int'(w[2:0]);
    endfunction

    function automatic int word_f(input logic [19:0] w);
        int n;
        n = 0;
        for (int i = 5; i < 20; i++) n += w[i];
        return w[3] + 2 * w[4] + 4 * n;
    endfunction
