alter cload_{{PIN}}{{SFX}} = {{CL}}
