alter cload_{{PIN}} = {{CL}}
