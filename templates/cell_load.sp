Cload_{{PIN}} n_{{PIN}} 0 1f
