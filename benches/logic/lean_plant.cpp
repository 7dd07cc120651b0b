// model.plant.Plant's step in differential mode, compiled, for the lean ramp runner: the same
// pieces, modal advance, Newton search for feedback edges, comparators and lock sampler, on data
// that benches/logic/lean.py takes from a Plant (modal matrices, tuning tables, pump tables).
#include <cmath>
#include <complex>
#include <cstdint>
#include <vector>

typedef std::complex<double> cx;
static const int NS = 7;

struct LeanPlant {
    // modal form of the network in differential mode
    cx lam_safe[NS], v[NS][NS], vinv[NS][NS], bm[NS][2], out[4][NS];
    double nz[NS], zf[NS];
    // tuning: tables [temp][band][grid], Lagrange weights given each step
    int ngrid = 0, ntemp = 0;
    double grid0 = 0, gstep = 0;
    std::vector<double> table;
    uint8_t has[8] = {0};
    // pump
    std::vector<double> pvd, iupvn, iupvp, idnvp, idnvn;
    double i_off = 0, trim_step = 0;
    // scalars
    double n = 30, t_ref = 5e-9, t_overlap = 0, win_lo = 0, win_hi = 0, vdd = 1.2;
    double vd_hi = 0, vd_lo = 0, hyst = 0, vcm_hi = 0, vcm_lo = 0, vps = 0, vns = 0;
    double k_cm = 0, vcm_ref = 0.5, f_trim = 0;
    // state
    cx z[NS];
    bool up = false, dn = false, has_reset = false, pfd_on = false, has_late = false;
    double reset_at = 0, late = 0, cycles_left = 30, phase_err = 0, f_vco = 0;
    bool lim_hi = false, lim_lo = false, cm_hi = false, cm_lo = false;
    int band = 3;
    double w[3] = {1, 0, 0};
};

static void outputs(const LeanPlant* p, const cx* z, double* o) {
    for (int r = 0; r < 4; r++) {
        cx s = 0;
        for (int k = 0; k < NS; k++) s += p->out[r][k] * z[k];
        o[r] = s.real();
    }
}

static void set_x(LeanPlant* p, const double* x) {
    for (int r = 0; r < NS; r++) {
        cx s = 0;
        for (int k = 0; k < NS; k++) s += p->vinv[r][k] * x[k];
        p->z[r] = s;
    }
}

// numpy's complex expm1
static cx expm1c(cx x) {
    double a = std::sin(x.imag() / 2);
    return cx(std::expm1(x.real()) * std::cos(x.imag()) - 2 * a * a, std::exp(x.real()) * std::sin(x.imag()));
}

static void advance(const LeanPlant* p, const cx* z, const double* u, double h, cx* z_end, cx* z_int) {
    cx g[NS];
    for (int k = 0; k < NS; k++) g[k] = p->bm[k][0] * u[0] + p->bm[k][1] * u[1];
    if (h <= 1e-16) {
        for (int k = 0; k < NS; k++) {
            z_end[k] = z[k];
            z_int[k] = h * z[k];
        }
        return;
    }
    for (int k = 0; k < NS; k++) {
        cx x = p->lam_safe[k] * h;
        cx em1 = expm1c(x);
        cx p1 = em1 / x * p->nz[k] + p->zf[k];
        cx p2 = (em1 - x) / (x * x) * p->nz[k] + 0.5 * p->zf[k];
        cx e = em1 * p->nz[k] + 1.0;
        z_end[k] = e * z[k] + h * p1 * g[k];
        z_int[k] = h * p1 * z[k] + h * h * p2 * g[k];
    }
}

static double row_at(const LeanPlant* p, int k) {
    double s = 0;
    for (int t = 0; t < p->ntemp; t++) s = s + p->w[t] * p->table[(size_t(t) * 8 + p->band) * p->ngrid + k];
    return s;
}

// f and df/dvd at outputs o (tuning row linear between grid points, as Tuning.f_and_slope)
static void frequency(const LeanPlant* p, const double* o, double* f, double* kd) {
    double x = (o[0] - p->grid0) / p->gstep;
    int k = int(std::floor(x));
    if (k > p->ngrid - 2) k = p->ngrid - 2;
    if (k < 0) k = 0;
    double a = x - k;
    double f0 = row_at(p, k), f1 = row_at(p, k + 1);
    double fa = f0 + a * (f1 - f0);
    *f = fa + (p->k_cm * (o[1] - p->vcm_ref) + p->f_trim);
    *kd = (f1 - f0) / p->gstep;
}

// numpy.interp for one point
static double interp(const std::vector<double>& xp, const std::vector<double>& fp, double x) {
    size_t n = xp.size();
    if (x < xp[0]) return fp[0];
    if (x > xp[n - 1]) return fp[n - 1];
    if (x == xp[n - 1]) return fp[n - 1];
    size_t j = 0;
    while (j + 1 < n && xp[j + 1] <= x) j++;
    if (x == xp[j]) return fp[j];
    double slope = (fp[j + 1] - fp[j]) / (xp[j + 1] - xp[j]);
    double r = slope * (x - xp[j]) + fp[j];
    if (std::isnan(r)) r = slope * (x - xp[j + 1]) + fp[j + 1];
    return r;
}

extern "C" {

void* pl_new() { return new LeanPlant; }
void pl_free(void* h) { delete static_cast<LeanPlant*>(h); }

// modal data: arrays of re, im pairs
void pl_set_modal(void* h, const double* lam_safe, const double* nz, const double* v, const double* vinv,
                  const double* bm, const double* out) {
    LeanPlant* p = static_cast<LeanPlant*>(h);
    for (int k = 0; k < NS; k++) {
        p->lam_safe[k] = cx(lam_safe[2 * k], lam_safe[2 * k + 1]);
        p->nz[k] = nz[k];
        p->zf[k] = 1.0 - nz[k];
        p->bm[k][0] = cx(bm[4 * k], bm[4 * k + 1]);
        p->bm[k][1] = cx(bm[4 * k + 2], bm[4 * k + 3]);
        for (int j = 0; j < NS; j++) {
            p->v[k][j] = cx(v[2 * (k * NS + j)], v[2 * (k * NS + j) + 1]);
            p->vinv[k][j] = cx(vinv[2 * (k * NS + j)], vinv[2 * (k * NS + j) + 1]);
        }
    }
    for (int r = 0; r < 4; r++)
        for (int k = 0; k < NS; k++) p->out[r][k] = cx(out[2 * (r * NS + k)], out[2 * (r * NS + k) + 1]);
}

void pl_set_tuning(void* h, int ntemp, int ngrid, double grid0, double gstep, const double* table,
                   const uint8_t* has) {
    LeanPlant* p = static_cast<LeanPlant*>(h);
    p->ntemp = ntemp;
    p->ngrid = ngrid;
    p->grid0 = grid0;
    p->gstep = gstep;
    p->table.assign(table, table + size_t(ntemp) * 8 * ngrid);
    for (int b = 0; b < 8; b++) p->has[b] = has[b];
}

void pl_set_pump(void* h, int np, const double* vd, const double* upvn, const double* upvp,
                 const double* dnvp, const double* dnvn, double i_off, double trim_step) {
    LeanPlant* p = static_cast<LeanPlant*>(h);
    p->pvd.assign(vd, vd + np);
    p->iupvn.assign(upvn, upvn + np);
    p->iupvp.assign(upvp, upvp + np);
    p->idnvp.assign(dnvp, dnvp + np);
    p->idnvn.assign(dnvn, dnvn + np);
    p->i_off = i_off;
    p->trim_step = trim_step;
}

// s: n, t_ref, t_overlap, win_lo, win_hi, vdd, vd_hi, vd_lo, hyst, vcm_hi, vcm_lo, vps, vns,
//    k_cm, vcm_ref, f_trim, cycles_left
void pl_set_scalars(void* h, const double* s) {
    LeanPlant* p = static_cast<LeanPlant*>(h);
    p->n = s[0]; p->t_ref = s[1]; p->t_overlap = s[2]; p->win_lo = s[3]; p->win_hi = s[4];
    p->vdd = s[5]; p->vd_hi = s[6]; p->vd_lo = s[7]; p->hyst = s[8]; p->vcm_hi = s[9];
    p->vcm_lo = s[10]; p->vps = s[11]; p->vns = s[12]; p->k_cm = s[13]; p->vcm_ref = s[14];
    p->f_trim = s[15]; p->cycles_left = s[16];
}

// the state z as re, im pairs (7), set or read
void pl_set_z(void* h, const double* z) {
    LeanPlant* p = static_cast<LeanPlant*>(h);
    for (int k = 0; k < NS; k++) p->z[k] = cx(z[2 * k], z[2 * k + 1]);
}

// vd (comparators), vcm (window), phase error, f_vco
void pl_read(void* h, double* r) {
    LeanPlant* p = static_cast<LeanPlant*>(h);
    double o[4];
    outputs(p, p->z, o);
    r[0] = o[2];
    r[1] = o[3];
    r[2] = p->phase_err;
    r[3] = p->f_vco;
}

// One reference period (model.plant.Plant.step, mode 0). w: the tuning's Lagrange weights at the
// temperature. Feedback edges into edges (at most max_edges), their number into *n_edges.
// Returns the flags (bit 0 ph_ok, 1 lim_hi, 2 lim_lo, 3 cm_hi, 4 cm_lo), or -1 for a band
// without tables, -2 for more edges than max_edges.
int pl_step(void* h, int band, int preset, int pump_en, int trim, const double* w,
            double* edges, int max_edges, int* n_edges) {
    LeanPlant* p = static_cast<LeanPlant*>(h);
    const double t_ref = p->t_ref;
    *n_edges = 0;
    if (band < 0 || band > 7 || !p->has[band]) return -1;
    p->band = band;
    for (int t = 0; t < p->ntemp; t++) p->w[t] = w[t];
    if (preset) {
        double x[NS] = {p->vps, p->vps, p->vps, p->vns, p->vns, p->vns, 0.0};
        set_x(p, x);
    }
    // pump currents at the pair's vd
    double o[4];
    outputs(p, p->z, o);
    double scale = 1 + p->trim_step * (trim - 8);
    double c0 = interp(p->pvd, p->iupvn, o[2]) * scale;
    double c1 = interp(p->pvd, p->iupvp, o[2]) * scale;
    double c2 = interp(p->pvd, p->idnvp, o[2]);
    double c3 = interp(p->pvd, p->idnvn, o[2]);
    double c4 = p->i_off;
    int inject = p->cm_lo ? 1 : (p->cm_hi ? -1 : 0);
    if (!pump_en || preset) {
        p->up = p->dn = false;
        p->has_reset = false;
        p->pfd_on = false;
    } else if (!p->pfd_on) {
        p->pfd_on = true;
    } else {
        p->up = true;
        if (p->dn && !p->has_reset) {
            p->has_reset = true;
            p->reset_at = p->t_overlap;
        }
    }
    std::vector<double> fb;
    double t = 0.0;
    bool active = pump_en && !preset;
    while (t < t_ref) {
        double u[2] = {0.0, 0.0};
        if (active && p->up) { u[1] += c0; u[0] -= c1; }
        if (active && p->dn) { u[0] += c2; u[1] -= c3; }
        if (active && (p->up || p->dn) && inject) { u[0] += inject * c4; u[1] += inject * c4; }
        double t_end = p->has_reset ? std::min(t_ref, p->reset_at) : t_ref;
        double hh = t_end - t;
        double o0[4];
        outputs(p, p->z, o0);
        double f0, kd;
        frequency(p, o0, &f0, &kd);
        cx grad[NS];
        for (int k = 0; k < NS; k++) grad[k] = kd * p->out[0][k] + p->k_cm * p->out[1][k];
        cx z_end[NS], z_int[NS];
        advance(p, p->z, u, hh, z_end, z_int);
        cx acc = 0;
        for (int k = 0; k < NS; k++) acc += grad[k] * (z_int[k] - hh * p->z[k]);
        double cycles = std::max(0.0, f0 * hh + acc.real());
        if (cycles >= p->cycles_left) {
            double tc = std::min(hh, std::max(0.0, p->cycles_left) / std::max(f0, 1.0));
            cx z_c[NS], zi_c[NS];
            for (int it = 0; it < 8; it++) {
                advance(p, p->z, u, tc, z_c, zi_c);
                cx a1 = 0;
                for (int k = 0; k < NS; k++) a1 += grad[k] * (zi_c[k] - tc * p->z[k]);
                double miss = f0 * tc + a1.real() - p->cycles_left;
                if (std::fabs(miss) < 1e-7) break;
                cx a2 = 0;
                for (int k = 0; k < NS; k++) a2 += grad[k] * (z_c[k] - p->z[k]);
                double fc = f0 + a2.real();
                tc = std::min(hh, std::max(0.0, tc - miss / std::max(fc, 1.0)));
            }
            if (t + tc > t_ref - 1e-15) {
                for (int k = 0; k < NS; k++) p->z[k] = z_end[k];
                p->cycles_left -= cycles;
                t = t_end;
                continue;
            }
            for (int k = 0; k < NS; k++) p->z[k] = z_c[k];
            t += tc;
            fb.push_back(t);
            p->cycles_left = p->n;
            if (active) {
                p->dn = true;
                if (p->up && !p->has_reset) {
                    p->has_reset = true;
                    p->reset_at = t + p->t_overlap;
                }
            }
            continue;
        }
        for (int k = 0; k < NS; k++) p->z[k] = z_end[k];
        p->cycles_left -= cycles;
        t = t_end;
        if (p->has_reset && t >= p->reset_at - 1e-18) {
            p->up = p->dn = false;
            p->has_reset = false;
        }
    }
    if (p->has_reset) p->reset_at -= t_ref;
    // the rails
    double x[NS];
    bool clip = false;
    for (int r = 0; r < NS; r++) {
        cx s = 0;
        for (int k = 0; k < NS; k++) s += p->v[r][k] * p->z[k];
        x[r] = s.real();
        double c = std::min(std::max(x[r], 0.0), p->vdd);
        if (c != x[r]) clip = true;
        x[r] = c;
    }
    if (clip) set_x(p, x);
    outputs(p, p->z, o);
    double kd;
    frequency(p, o, &p->f_vco, &kd);
    // comparators and window
    double vd = o[2], vcm = o[3];
    p->lim_hi = p->lim_hi ? vd > p->vd_hi - p->hyst : vd > p->vd_hi;
    p->lim_lo = p->lim_lo ? vd < p->vd_lo + p->hyst : vd < p->vd_lo;
    p->cm_hi = vcm > p->vcm_hi;
    p->cm_lo = vcm < p->vcm_lo;
    // the lock sampler's pair
    bool has_pair = p->has_late;
    double pair = p->late;
    if (!has_pair) {
        for (double e : fb)
            if (e <= t_ref / 2) {
                has_pair = true;
                pair = e;
                break;
            }
    }
    if (!fb.empty()) {
        double last = fb.back();
        p->phase_err = last <= t_ref / 2 ? last : last - t_ref;
        p->has_late = last > t_ref / 2;
        p->late = p->phase_err;
    } else {
        p->has_late = false;
    }
    bool ph_ok = pump_en && has_pair && p->win_lo < pair && pair < p->win_hi;
    if (int(fb.size()) > max_edges) return -2;
    for (size_t i = 0; i < fb.size(); i++) edges[i] = fb[i];
    *n_edges = int(fb.size());
    return int(ph_ok) | int(p->lim_hi) << 1 | int(p->lim_lo) << 2 | int(p->cm_hi) << 3 | int(p->cm_lo) << 4;
}

}
