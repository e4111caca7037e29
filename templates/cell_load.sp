Cload_{{PIN}}{{SFX}} n_{{PIN}}{{SFX}} 0 1f
